v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -500 -900 0 0 {name=p2 lab=vvar}
C {ipin.sym} -400 -900 0 0 {name=p3 lab=band3}
C {ipin.sym} -300 -900 0 0 {name=p4 lab=band2}
C {ipin.sym} -200 -900 0 0 {name=p5 lab=band1}
C {ipin.sym} -100 -900 0 0 {name=p6 lab=band0}
C {ipin.sym} 0 -900 0 0 {name=p7 lab=en}
C {ipin.sym} 100 -900 0 0 {name=p8 lab=ib}
C {opin.sym} 200 -900 0 0 {name=p9 lab=outp}
C {opin.sym} 300 -900 0 0 {name=p10 lab=outn}
C {iopin.sym} 400 -900 0 0 {name=p11 lab=vdd}
C {iopin.sym} 500 -900 0 0 {name=p12 lab=vss}
T {tail bias} -600 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -500 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -620 -500 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -580 -470 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -580 -500 0 1 {name=l4 lab=vss}
T {50 uA reference} -540 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -600 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} -420 -600 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -380 -570 0 1 {name=l7 lab=enfoot}
C {lab_pin.sym} -380 -600 0 1 {name=l8 lab=vss}
T {1:1} -340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -500 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l9 lab=enfoot}
C {lab_pin.sym} -420 -500 0 0 {name=l10 lab=en}
C {lab_pin.sym} -380 -470 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -380 -500 0 1 {name=l12 lab=vss}
T {off when en low} -340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -760 0 0 {name=M4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -790 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -420 -760 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} -380 -730 0 1 {name=l15 lab=pbias}
C {lab_pin.sym} -380 -760 0 1 {name=l16 lab=vdd}
T {low overdrive for tail headroom} -340 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -760 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -790 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -220 -760 0 0 {name=l18 lab=en}
C {lab_pin.sym} -180 -730 0 1 {name=l19 lab=pbias}
C {lab_pin.sym} -180 -760 0 1 {name=l20 lab=vdd}
T {pulls tail gate up when en low} -140 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 -700 0 0 {name=C5 model=cap_cmim w=81e-6 l=81e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -800 -730 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} -800 -670 0 1 {name=l180 lab=pbias}
T {20 pF: tail gate follows vdd at 10 MHz and ib ripple is filtered; 40 pF would double the start of pbias} -760 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -760 0 0 {name=M6 l=0.5u w=10u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -790 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 -760 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 20 -730 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 -760 0 1 {name=l24 lab=vdd}
T {20x: tail near 1 mA, sets swing and vctrl load} 60 -780 0 0 0.2 0.2 {}
T {cross-coupled core} 300 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M7 l=0.13u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 280 -600 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 320 -570 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 320 -600 0 1 {name=l28 lab=tail}
T {wide: low Vsg at 1.14 V} 360 -620 0 0 0.2 0.2 {}
T {own n-well on tail: with the well on vdd the drain junctions pushed 20 MHz/V} 360 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M8 l=0.13u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 580 -600 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 620 -570 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 620 -600 0 1 {name=l32 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=M9 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 280 -450 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 320 -420 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 -450 0 1 {name=l36 lab=vss}
T {wide: headroom at ss, 1.14 V, -40 C} 360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=M10 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 580 -450 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 620 -420 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 -450 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -500 0 0 {name=C1 model=cap_cmim w=11.4e-6 l=11.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -530 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 900 -470 0 1 {name=l42 lab=outn}
T {fixed tank capacitance, sets band centres} 940 -520 0 0 0.2 0.2 {}
T {varactor, gates on vctrl} 300 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -220 0 0 {name=C2 model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -250 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 300 -190 0 1 {name=l44 lab=varp}
T {coupling, about 3x the varactor} 340 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -220 0 0 {name=C3 model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -250 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 600 -190 0 1 {name=l46 lab=varn}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=R1 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 1 {name=l47 lab=varp}
C {lab_pin.sym} 300 -30 0 1 {name=l48 lab=vvar}
T {2.7k: bias settles in 3 ns, above the loop band} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=R2 w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -90 0 1 {name=l49 lab=varn}
C {lab_pin.sym} 600 -30 0 1 {name=l50 lab=vvar}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 -220 0 0 {name=M11 l=0.3u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 920 -250 0 1 {name=l51 lab=varp}
C {lab_pin.sym} 880 -220 0 0 {name=l52 lab=vctrl}
C {lab_pin.sym} 920 -190 0 1 {name=l53 lab=varp}
C {lab_pin.sym} 920 -220 0 1 {name=l54 lab=vss}
T {L 0.3u: Q over 12 in inversion} 960 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 -60 0 0 {name=M12 l=0.3u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 920 -90 0 1 {name=l55 lab=varn}
C {lab_pin.sym} 880 -60 0 0 {name=l56 lab=vctrl}
C {lab_pin.sym} 920 -30 0 1 {name=l57 lab=varn}
C {lab_pin.sym} 920 -60 0 1 {name=l58 lab=vss}
T {capacitor bank, band 0 lowest} -600 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 250 0 0 {name=C10 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 220 0 1 {name=l59 lab=outp}
C {lab_pin.sym} -600 280 0 1 {name=l60 lab=bankp0}
T {LSB, about 45 MHz} -560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 400 0 0 {name=C11 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 370 0 1 {name=l61 lab=outn}
C {lab_pin.sym} -600 430 0 1 {name=l62 lab=bankn0}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 330 0 0 {name=M20 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 300 0 1 {name=l63 lab=bankp0}
C {lab_pin.sym} -470 330 0 0 {name=l64 lab=bankon0}
C {lab_pin.sym} -430 360 0 1 {name=l65 lab=bankn0}
C {lab_pin.sym} -430 330 0 1 {name=l66 lab=vss}
T {Q near 20 at LSB} -390 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 580 0 0 {name=R10 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 550 0 1 {name=l67 lab=bankp0}
C {lab_pin.sym} -600 610 0 1 {name=l68 lab=band0}
T {10k: plates follow the bit, open switch at Vgs = -vdd} -560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -450 580 0 0 {name=R11 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 550 0 1 {name=l69 lab=bankn0}
C {lab_pin.sym} -450 610 0 1 {name=l70 lab=band0}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 770 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 740 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -620 770 0 0 {name=l72 lab=band0}
C {lab_pin.sym} -580 800 0 1 {name=l73 lab=bankon0}
C {lab_pin.sym} -580 770 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 890 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 860 0 1 {name=l75 lab=bankon0}
C {lab_pin.sym} -620 890 0 0 {name=l76 lab=band0}
C {lab_pin.sym} -580 920 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -580 890 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 250 0 0 {name=C12 model=cap_cmim w=5.2e-6 l=5.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -150 220 0 1 {name=l79 lab=outp}
C {lab_pin.sym} -150 280 0 1 {name=l80 lab=bankp1}
C {sg13g2_pr/cap_cmim.sym} -150 400 0 0 {name=C13 model=cap_cmim w=5.2e-6 l=5.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -150 370 0 1 {name=l81 lab=outn}
C {lab_pin.sym} -150 430 0 1 {name=l82 lab=bankn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 330 0 0 {name=M23 l=0.13u w=8u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l83 lab=bankp1}
C {lab_pin.sym} -20 330 0 0 {name=l84 lab=bankon1}
C {lab_pin.sym} 20 360 0 1 {name=l85 lab=bankn1}
C {lab_pin.sym} 20 330 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} -150 580 0 0 {name=R12 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 550 0 1 {name=l87 lab=bankp1}
C {lab_pin.sym} -150 610 0 1 {name=l88 lab=band1}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=R13 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 550 0 1 {name=l89 lab=bankn1}
C {lab_pin.sym} 0 610 0 1 {name=l90 lab=band1}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 770 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 740 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -170 770 0 0 {name=l92 lab=band1}
C {lab_pin.sym} -130 800 0 1 {name=l93 lab=bankon1}
C {lab_pin.sym} -130 770 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 890 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 860 0 1 {name=l95 lab=bankon1}
C {lab_pin.sym} -170 890 0 0 {name=l96 lab=band1}
C {lab_pin.sym} -130 920 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -130 890 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C14 model=cap_cmim w=5.2e-6 l=5.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 300 280 0 1 {name=l100 lab=bankp2}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C15 model=cap_cmim w=5.2e-6 l=5.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 300 430 0 1 {name=l102 lab=bankn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 330 0 0 {name=M26 l=0.13u w=8u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 300 0 1 {name=l103 lab=bankp2}
C {lab_pin.sym} 430 330 0 0 {name=l104 lab=bankon2}
C {lab_pin.sym} 470 360 0 1 {name=l105 lab=bankn2}
C {lab_pin.sym} 470 330 0 1 {name=l106 lab=vss}
C {sg13g2_pr/rppd.sym} 300 580 0 0 {name=R14 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 550 0 1 {name=l107 lab=bankp2}
C {lab_pin.sym} 300 610 0 1 {name=l108 lab=band2}
C {sg13g2_pr/rppd.sym} 450 580 0 0 {name=R15 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 550 0 1 {name=l109 lab=bankn2}
C {lab_pin.sym} 450 610 0 1 {name=l110 lab=band2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 770 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 740 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 280 770 0 0 {name=l112 lab=band2}
C {lab_pin.sym} 320 800 0 1 {name=l113 lab=bankon2}
C {lab_pin.sym} 320 770 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 890 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 860 0 1 {name=l115 lab=bankon2}
C {lab_pin.sym} 280 890 0 0 {name=l116 lab=band2}
C {lab_pin.sym} 320 920 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 320 890 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 250 0 0 {name=C16 model=cap_cmim w=5.2e-6 l=5.2e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 750 220 0 1 {name=l119 lab=outp}
C {lab_pin.sym} 750 280 0 1 {name=l120 lab=bankp3}
C {sg13g2_pr/cap_cmim.sym} 750 400 0 0 {name=C17 model=cap_cmim w=5.2e-6 l=5.2e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 750 370 0 1 {name=l121 lab=outn}
C {lab_pin.sym} 750 430 0 1 {name=l122 lab=bankn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 330 0 0 {name=M29 l=0.13u w=8u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 300 0 1 {name=l123 lab=bankp3}
C {lab_pin.sym} 880 330 0 0 {name=l124 lab=bankon3}
C {lab_pin.sym} 920 360 0 1 {name=l125 lab=bankn3}
C {lab_pin.sym} 920 330 0 1 {name=l126 lab=vss}
C {sg13g2_pr/rppd.sym} 750 580 0 0 {name=R16 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 550 0 1 {name=l127 lab=bankp3}
C {lab_pin.sym} 750 610 0 1 {name=l128 lab=band3}
C {sg13g2_pr/rppd.sym} 900 580 0 0 {name=R17 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 550 0 1 {name=l129 lab=bankn3}
C {lab_pin.sym} 900 610 0 1 {name=l130 lab=band3}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 770 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 740 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 730 770 0 0 {name=l132 lab=band3}
C {lab_pin.sym} 770 800 0 1 {name=l133 lab=bankon3}
C {lab_pin.sym} 770 770 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 890 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 860 0 1 {name=l135 lab=bankon3}
C {lab_pin.sym} 730 890 0 0 {name=l136 lab=band3}
C {lab_pin.sym} 770 920 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 770 890 0 1 {name=l138 lab=vss}
T {wire loads} 1200 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -700 0 0 {name=C40 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1200 -730 0 1 {name=l139 lab=outp}
C {lab_pin.sym} 1200 -670 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -700 0 0 {name=C41 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 1 {name=l141 lab=outn}
C {lab_pin.sym} 1300 -670 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -700 0 0 {name=C42 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -730 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 1400 -670 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -700 0 0 {name=C43 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 1 {name=l145 lab=pbias}
C {lab_pin.sym} 1500 -670 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -700 0 0 {name=C44 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -730 0 1 {name=l147 lab=ib}
C {lab_pin.sym} 1600 -670 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -700 0 0 {name=C45 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -730 0 1 {name=l149 lab=vctrl}
C {lab_pin.sym} 1700 -670 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -550 0 0 {name=C46 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -580 0 1 {name=l151 lab=varp}
C {lab_pin.sym} 1200 -520 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -550 0 0 {name=C47 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -580 0 1 {name=l153 lab=varn}
C {lab_pin.sym} 1300 -520 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -550 0 0 {name=C48 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -580 0 1 {name=l155 lab=bankp0}
C {lab_pin.sym} 1400 -520 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -550 0 0 {name=C49 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -580 0 1 {name=l157 lab=bankp1}
C {lab_pin.sym} 1500 -520 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -550 0 0 {name=C50 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 -580 0 1 {name=l159 lab=bankp2}
C {lab_pin.sym} 1600 -520 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -550 0 0 {name=C51 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 -580 0 1 {name=l161 lab=bankp3}
C {lab_pin.sym} 1700 -520 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -400 0 0 {name=C52 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l163 lab=bankn0}
C {lab_pin.sym} 1200 -370 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -400 0 0 {name=C53 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l165 lab=bankn1}
C {lab_pin.sym} 1300 -370 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -400 0 0 {name=C54 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 1 {name=l167 lab=bankn2}
C {lab_pin.sym} 1400 -370 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -400 0 0 {name=C55 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l169 lab=bankn3}
C {lab_pin.sym} 1500 -370 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -400 0 0 {name=C56 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 1 {name=l171 lab=bankon0}
C {lab_pin.sym} 1600 -370 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -400 0 0 {name=C57 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 1 {name=l173 lab=bankon1}
C {lab_pin.sym} 1700 -370 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -250 0 0 {name=C58 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 1 {name=l175 lab=bankon2}
C {lab_pin.sym} 1200 -220 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -250 0 0 {name=C59 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 1 {name=l177 lab=bankon3}
C {lab_pin.sym} 1300 -220 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -250 0 0 {name=C60 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 1 {name=l181 lab=tail}
C {lab_pin.sym} 1400 -220 0 1 {name=l182 lab=vss}
T {n-well of M7, M8 to substrate} 1440 -270 0 0 0.2 0.2 {}
