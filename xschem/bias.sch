v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {opin.sym} -300 -600 0 0 {name=p2 lab=ib_cp}
C {opin.sym} -200 -600 0 0 {name=p3 lab=ib_vco}
C {opin.sym} -100 -600 0 0 {name=p4 lab=ib_div2}
C {opin.sym} 0 -600 0 0 {name=p5 lab=ib_drv}
C {opin.sym} 100 -600 0 0 {name=p6 lab=vmid}
C {opin.sym} 200 -600 0 0 {name=p7 lab=vvar}
C {iopin.sym} 300 -600 0 0 {name=p8 lab=vdd}
C {iopin.sym} 400 -600 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -350 0 0 {name=MP1 w=32u l=2u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -380 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -350 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} -380 -320 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} -380 -350 0 1 {name=l4 lab=vdd}
T {mirror diode, 50 uA for gm on pgate} -360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -350 0 0 {name=MP2 w=32u l=2u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -380 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -170 -350 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} -130 -320 0 1 {name=l7 lab=drive}
C {lab_pin.sym} -130 -350 0 1 {name=l8 lab=vdd}
T {feeds MN1} -110 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -350 0 0 {name=MN1 w=60u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 1 {name=l9 lab=drive}
C {lab_pin.sym} 80 -350 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 120 -320 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 -350 0 1 {name=l12 lab=vss}
T {weak inversion, Vgs across R2} 140 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -350 0 0 {name=MN2 w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -380 0 1 {name=l13 lab=pgate}
C {lab_pin.sym} 330 -350 0 0 {name=l14 lab=drive}
C {lab_pin.sym} 370 -320 0 1 {name=l15 lab=sense}
C {lab_pin.sym} 370 -350 0 1 {name=l16 lab=vss}
T {follower holds sense at Vgs(MN1)} 390 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MN3 w=60u l=1u ng=8 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l17 lab=tap}
C {lab_pin.sym} 580 -350 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 620 -320 0 1 {name=l19 lab=degen}
C {lab_pin.sym} 620 -350 0 1 {name=l20 lab=vss}
T {4x MN1 density step, PTAT leg} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -350 0 0 {name=MN7 w=40u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -380 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 830 -350 0 0 {name=l22 lab=drive}
C {lab_pin.sym} 870 -320 0 1 {name=l23 lab=tap}
C {lab_pin.sym} 870 -350 0 1 {name=l24 lab=vss}
T {cascode: MN3 drain off the supply} 890 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -350 0 0 {name=R1 w=1e-6 l=10.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -380 0 1 {name=l25 lab=degen}
C {lab_pin.sym} 1100 -320 0 1 {name=l26 lab=vss}
T {sets PTAT share, zero TC} 1140 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -100 0 0 {name=R2 w=1e-6 l=41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -130 0 1 {name=l27 lab=sense}
C {lab_pin.sym} -400 -70 0 1 {name=l28 lab=vss}
T {Vgs/R leg} -360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -100 0 0 {name=MN4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 1 {name=l29 lab=pgate}
C {lab_pin.sym} -170 -100 0 0 {name=l30 lab=kick}
C {lab_pin.sym} -130 -70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -130 -100 0 1 {name=l32 lab=vss}
T {start-up kick pulls pgate down} -110 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MN5 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l33 lab=kick}
C {lab_pin.sym} 80 -100 0 0 {name=l34 lab=sense}
C {lab_pin.sym} 120 -70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l36 lab=vss}
T {clears kick once running, beats MN6} 140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -100 0 0 {name=MN6 w=0.3u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 330 -100 0 0 {name=l38 lab=en}
C {lab_pin.sym} 370 -70 0 1 {name=l39 lab=kick}
C {lab_pin.sym} 370 -100 0 1 {name=l40 lab=vss}
T {weak pull-up, 1 uA, off with en low} 390 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=en}
C {lab_pin.sym} 620 -70 0 1 {name=l43 lab=pgate}
C {lab_pin.sym} 620 -100 0 1 {name=l44 lab=vdd}
T {en low: pgate to vdd} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -100 0 0 {name=MP4 w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 830 -100 0 0 {name=l46 lab=pgate}
C {lab_pin.sym} 870 -70 0 1 {name=l47 lab=ib_cp}
C {lab_pin.sym} 870 -100 0 1 {name=l48 lab=vdd}
T {25 uA, long for output resistance} 890 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MP5 w=32u l=2u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1080 -100 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 1120 -70 0 1 {name=l51 lab=ib_vco}
C {lab_pin.sym} 1120 -100 0 1 {name=l52 lab=vdd}
T {50 uA} 1140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 150 0 0 {name=MP6 w=32u l=2u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -420 150 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} -380 180 0 1 {name=l55 lab=ib_div2}
C {lab_pin.sym} -380 150 0 1 {name=l56 lab=vdd}
T {50 uA} -360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 150 0 0 {name=MP7 w=32u l=2u ng=8 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 120 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -170 150 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} -130 180 0 1 {name=l59 lab=ib_drv}
C {lab_pin.sym} -130 150 0 1 {name=l60 lab=vdd}
T {100 uA} -110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=MP8 w=32u l=2u ng=8 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 80 150 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 120 180 0 1 {name=l63 lab=filter}
C {lab_pin.sym} 120 150 0 1 {name=l64 lab=vdd}
T {250 uA into R3, so vvar stays stiff against the varactor} 140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 150 0 0 {name=R3 w=2e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 120 0 1 {name=l65 lab=vvar}
C {lab_pin.sym} 350 180 0 1 {name=l66 lab=vss}
T {810 ohm: length sets vvar 0.20 V} 390 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=R4 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 120 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 600 180 0 1 {name=l68 lab=vmid}
T {vmid divider, 40k each} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 150 0 0 {name=R5 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 120 0 1 {name=l69 lab=vmid}
C {lab_pin.sym} 850 180 0 1 {name=l70 lab=vss}
T {vmid divider, 40k each} 890 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 150 0 0 {name=R6 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 120 0 1 {name=l71 lab=filter}
C {lab_pin.sym} 1100 180 0 1 {name=l72 lab=vvar}
T {1.5k: carries the 250 uA, so C1 shunts the ripple current} 1140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 400 0 0 {name=C1 w=141e-6 l=141e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} -400 370 0 1 {name=l73 lab=filter}
C {lab_pin.sym} -400 430 0 1 {name=l74 lab=vss}
T {30 pF: ripple current shunt at 10 MHz} -360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 400 0 0 {name=C2 w=81e-6 l=81e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} -150 370 0 1 {name=l75 lab=vvar}
C {lab_pin.sym} -150 430 0 1 {name=l76 lab=vss}
T {10 pF, decouples vvar} -110 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C3 w=40e-6 l=40e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 100 370 0 1 {name=l77 lab=vmid}
C {lab_pin.sym} 100 430 0 1 {name=l78 lab=vss}
T {2.4 pF, decouples vmid} 140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 350 400 0 0 {name=C4 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 350 370 0 1 {name=l79 lab=pgate}
C {lab_pin.sym} 350 430 0 1 {name=l80 lab=vss}
T {long shared gate line} 390 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l81 lab=sense}
C {lab_pin.sym} 600 430 0 1 {name=l82 lab=vss}
T {local wire} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 850 400 0 0 {name=C6 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 850 370 0 1 {name=l83 lab=drive}
C {lab_pin.sym} 850 430 0 1 {name=l84 lab=vss}
T {local wire} 890 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 400 0 0 {name=C7 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l85 lab=degen}
C {lab_pin.sym} 1100 430 0 1 {name=l86 lab=vss}
T {local wire} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 650 0 0 {name=C8 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -400 620 0 1 {name=l87 lab=kick}
C {lab_pin.sym} -400 680 0 1 {name=l88 lab=vss}
T {local wire} -360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 650 0 0 {name=C9 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -150 620 0 1 {name=l89 lab=tap}
C {lab_pin.sym} -150 680 0 1 {name=l90 lab=vss}
T {local wire} -110 590 0 0 0.2 0.2 {}
