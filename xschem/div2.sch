v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -600 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -600 0 0 {name=p3 lab=ib}
C {opin.sym} -100 -600 0 0 {name=p4 lab=out}
C {iopin.sym} 0 -600 0 0 {name=p5 lab=vdd}
C {iopin.sym} 100 -600 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {diode, one finger of the clock pair} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=ib}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=ckp}
T {clock gate bias, corner far below 4 GHz} 230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=ckn}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=ckp}
T {ac coupling, small tank load} 630 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l11 lab=inn}
C {lab_pin.sym} 800 30 0 1 {name=l12 lab=ckn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=ma}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=ckp}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=vss}
T {no tail for headroom, 6 x ib at rest} 1030 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=mb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ckn}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=mp}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=sn}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=ma}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=vss}
T {sample pair} 1430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l25 lab=mn}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=sp}
C {lab_pin.sym} 1620 30 0 1 {name=l27 lab=ma}
C {lab_pin.sym} 1620 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 lab=mp}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=mn}
C {lab_pin.sym} 1820 30 0 1 {name=l31 lab=mb}
C {lab_pin.sym} 1820 0 0 1 {name=l32 lab=vss}
T {wide hold pair slows free run to 2.3 GHz} 1830 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M8 l=0.13u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=mn}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=mp}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=mb}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 200 250 0 0 {name=R4 w=1u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 200 280 0 1 {name=l38 lab=mp}
T {1.2 kohm, free run near fin/2} 230 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=R5 w=1u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 400 280 0 1 {name=l40 lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M10 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=sa}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 620 280 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M11 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l45 lab=sb}
C {lab_pin.sym} 780 250 0 0 {name=l46 lab=ckp}
C {lab_pin.sym} 820 280 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M12 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l49 lab=sn}
C {lab_pin.sym} 980 250 0 0 {name=l50 lab=mn}
C {lab_pin.sym} 1020 280 0 1 {name=l51 lab=sa}
C {lab_pin.sym} 1020 250 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M13 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l53 lab=sp}
C {lab_pin.sym} 1180 250 0 0 {name=l54 lab=mp}
C {lab_pin.sym} 1220 280 0 1 {name=l55 lab=sa}
C {lab_pin.sym} 1220 250 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=M14 l=0.13u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 1380 250 0 0 {name=l58 lab=sn}
C {lab_pin.sym} 1420 280 0 1 {name=l59 lab=sb}
C {lab_pin.sym} 1420 250 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M15 l=0.13u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 1580 250 0 0 {name=l62 lab=sp}
C {lab_pin.sym} 1620 280 0 1 {name=l63 lab=sb}
C {lab_pin.sym} 1620 250 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=R6 w=1u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1800 280 0 1 {name=l66 lab=sp}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R7 w=1u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 0 530 0 1 {name=l68 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l69 lab=sp}
C {lab_pin.sym} 200 530 0 1 {name=l70 lab=ci}
T {ac coupling to the self-biased inverter} 230 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R8 w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 1 {name=l71 lab=co}
C {lab_pin.sym} 400 530 0 1 {name=l72 lab=ci}
T {feedback holds ci at the trip point} 430 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l74 lab=ci}
C {lab_pin.sym} 620 530 0 1 {name=l75 lab=co}
C {lab_pin.sym} 620 500 0 1 {name=l76 lab=vdd}
T {gain stage} 630 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l77 lab=co}
C {lab_pin.sym} 780 500 0 0 {name=l78 lab=ci}
C {lab_pin.sym} 820 530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l82 lab=co}
C {lab_pin.sym} 1020 530 0 1 {name=l83 lab=cx}
C {lab_pin.sym} 1020 500 0 1 {name=l84 lab=vdd}
T {squares the edges} 1030 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l85 lab=cx}
C {lab_pin.sym} 1180 500 0 0 {name=l86 lab=co}
C {lab_pin.sym} 1220 530 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=M20 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1380 500 0 0 {name=l90 lab=cx}
C {lab_pin.sym} 1420 530 0 1 {name=l91 lab=out}
C {lab_pin.sym} 1420 500 0 1 {name=l92 lab=vdd}
T {drives div8 input} 1430 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l93 lab=out}
C {lab_pin.sym} 1580 500 0 0 {name=l94 lab=cx}
C {lab_pin.sym} 1620 530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=l97 lab=ckp}
C {lab_pin.sym} 1800 530 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l99 lab=ckn}
C {lab_pin.sym} 0 780 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 750 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 720 0 1 {name=l101 lab=mp}
C {lab_pin.sym} 200 780 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 750 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 720 0 1 {name=l103 lab=mn}
C {lab_pin.sym} 400 780 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 750 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 720 0 1 {name=l105 lab=sp}
C {lab_pin.sym} 600 780 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 750 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 720 0 1 {name=l107 lab=sn}
C {lab_pin.sym} 800 780 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 720 0 1 {name=l109 lab=ci}
C {lab_pin.sym} 1000 780 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 720 0 1 {name=l111 lab=co}
C {lab_pin.sym} 1200 780 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 750 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 720 0 1 {name=l113 lab=cx}
C {lab_pin.sym} 1400 780 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 750 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 720 0 1 {name=l115 lab=out}
C {lab_pin.sym} 1600 780 0 1 {name=l116 lab=vss}
