v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vcp}
C {iopin.sym} -100 -260 0 0 {name=p2 lab=vctrl}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=R1 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -130 0 1 {name=l1 lab=vcp}
C {lab_pin.sym} -200 -70 0 1 {name=l2 lab=zero}
T {R1 4.95k: sets the zero and the gain Icp R1 Kvco} -180 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=21 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 1 {name=l3 lab=zero}
C {lab_pin.sym} -200 30 0 1 {name=l4 lab=vss}
T {C1 79p: zero near 400 kHz, well below the 8 MHz bandwidth} -180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} 100 30 0 1 {name=l6 lab=vss}
T {C2 2p: ripple pole, with the pump's own output capacitance} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R3 w=1e-6 l=7.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l7 lab=vcp}
C {lab_pin.sym} 400 -70 0 1 {name=l8 lab=vctrl}
T {R3 1.89k: third pole near 120 MHz with C3} 420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=vctrl}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=vss}
T {C3 0.28p: 0.7p in all with the 0.42p varactor load on vctrl} 420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l11 lab=vcp}
C {lab_pin.sym} 700 30 0 1 {name=l12 lab=vss}
T {wire from the pump} 720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=vctrl}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=vss}
T {wire to the oscillator} 920 -10 0 0 0.2 0.2 {}
