v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -600 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -600 0 0 {name=p3 lab=ib}
C {opin.sym} -100 -600 0 0 {name=p4 lab=outp}
C {opin.sym} 0 -600 0 0 {name=p5 lab=outn}
C {iopin.sym} 100 -600 0 0 {name=p6 lab=vdd}
C {iopin.sym} 200 -600 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {diode, long for mirror accuracy} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=ib}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=nbias}
T {ib times rppd lifts the input bias} 230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=gp}
T {input bias, corner far below 4 GHz} 430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 800 30 0 1 {name=l12 lab=gp}
T {ac coupling, small tank load} 830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=inn}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.5u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=t1}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
T {tail 8 x ib} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=an}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=gp}
C {lab_pin.sym} 1420 30 0 1 {name=l21 lab=t1}
C {lab_pin.sym} 1420 0 0 1 {name=l22 lab=vss}
T {small pair keeps the tank load low} 1430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=ap}
C {lab_pin.sym} 1580 0 0 0 {name=l24 lab=gn}
C {lab_pin.sym} 1620 30 0 1 {name=l25 lab=t1}
C {lab_pin.sym} 1620 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R4 w=1e-6 l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1800 30 0 1 {name=l28 lab=an}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R5 w=1e-6 l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 0 280 0 1 {name=l30 lab=ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M5 l=0.5u w=8u ng=1 m=23 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l31 lab=t2}
C {lab_pin.sym} 180 250 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 220 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l34 lab=vss}
T {tail 23 x ib} 230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M6 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l35 lab=bn}
C {lab_pin.sym} 380 250 0 0 {name=l36 lab=ap}
C {lab_pin.sym} 420 280 0 1 {name=l37 lab=t2}
C {lab_pin.sym} 420 250 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M7 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l39 lab=bp}
C {lab_pin.sym} 580 250 0 0 {name=l40 lab=an}
C {lab_pin.sym} 620 280 0 1 {name=l41 lab=t2}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=R6 w=2e-6 l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 220 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 800 280 0 1 {name=l44 lab=bn}
T {about 250 ohm against the output pair gates} 830 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=R7 w=2e-6 l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1000 280 0 1 {name=l46 lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M8 l=0.5u w=8u ng=1 m=62 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l47 lab=t3}
C {lab_pin.sym} 1180 250 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 1220 280 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l50 lab=vss}
T {tail 62 x ib sets the swing} 1230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=M9 l=0.13u w=90u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 1380 250 0 0 {name=l52 lab=bp}
C {lab_pin.sym} 1420 280 0 1 {name=l53 lab=t3}
C {lab_pin.sym} 1420 250 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M10 l=0.13u w=90u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 1580 250 0 0 {name=l56 lab=bn}
C {lab_pin.sym} 1620 280 0 1 {name=l57 lab=t3}
C {lab_pin.sym} 1620 250 0 1 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=R8 w=20u l=3.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1800 280 0 1 {name=l60 lab=outp}
T {about 50 ohm, wide for the current} 1830 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R9 w=20u l=3.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 0 530 0 1 {name=l62 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l63 lab=gp}
C {lab_pin.sym} 200 530 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 470 0 1 {name=l65 lab=gn}
C {lab_pin.sym} 400 530 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l67 lab=an}
C {lab_pin.sym} 600 530 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l69 lab=ap}
C {lab_pin.sym} 800 530 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l71 lab=bn}
C {lab_pin.sym} 1000 530 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l73 lab=bp}
C {lab_pin.sym} 1200 530 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 500 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 470 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 1400 530 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 470 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 1600 530 0 1 {name=l78 lab=vss}
