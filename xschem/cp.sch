v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -500 -400 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 -400 0 0 {name=p4 lab=dnb}
C {ipin.sym} -200 -400 0 0 {name=p5 lab=icp3}
C {ipin.sym} -100 -400 0 0 {name=p6 lab=icp2}
C {ipin.sym} 0 -400 0 0 {name=p7 lab=icp1}
C {ipin.sym} 100 -400 0 0 {name=p8 lab=icp0}
C {ipin.sym} 200 -400 0 0 {name=p9 lab=ib}
C {ipin.sym} 300 -400 0 0 {name=p10 lab=vmid}
C {ipin.sym} 400 -400 0 0 {name=p11 lab=preset}
C {iopin.sym} 500 -400 0 0 {name=p12 lab=vcp}
C {iopin.sym} 600 -400 0 0 {name=p13 lab=vdd}
C {iopin.sym} 700 -400 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIB l=0.5u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib diode, 8 units of 3.1 uA} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNIBC l=0.26u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=xib}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {1.5 x the density of MNOUTC at code 8} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNM l=0.5u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=pcas}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {9.4 uA into the pmos reference} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPC l=0.5u w=1.0u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vpc}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=xpc}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {9 units, trims code 8 to 300 uA} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPCC l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=xpc}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pcas}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vpc}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPKB l=0.5u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vpc}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=nd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {base, 8 units} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPK3 l=0.5u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=vpc}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=d3}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
T {code weights 8 4 2 1} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=nd}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=icp3}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=d3}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPK2 l=0.5u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vpc}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=d2}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=nd}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=icp2}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=d2}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPK1 l=0.5u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=vpc}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=d1}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=nd}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=icp1}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=d1}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPK0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=vpc}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=d0}
C {lab_pin.sym} 1220 200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l53 lab=nd}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=icp0}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=d0}
C {lab_pin.sym} 1520 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNDN l=0.52u w=3.2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l57 lab=xnd}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=nd}
C {lab_pin.sym} 1820 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l60 lab=vss}
T {Icp/12, 3.2u/0.52u like MNOUT} 1840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNDNS l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l61 lab=xndc}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2120 230 0 1 {name=l63 lab=xnd}
C {lab_pin.sym} 2120 200 0 1 {name=l64 lab=vss}
T {MNSW/12, held on} 2140 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNDNC l=0.26u w=3.2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=nd}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=xndc}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNOUT l=0.52u w=3.2u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l69 lab=dnm}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=nd}
C {lab_pin.sym} 320 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l72 lab=vss}
T {12 x MNDN, 0.52u long for matching to MNREP} 340 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNSW l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l73 lab=dno}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 620 430 0 1 {name=l75 lab=dnm}
C {lab_pin.sym} 620 400 0 1 {name=l76 lab=vss}
T {about 1 V of drive at any vcp} 640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNDUMP l=0.13u w=2.7u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l77 lab=dnd}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=dnb}
C {lab_pin.sym} 920 430 0 1 {name=l79 lab=dnm}
C {lab_pin.sym} 920 400 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNOUTC l=0.26u w=3.2u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l81 lab=vcp}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=ibo}
C {lab_pin.sym} 1220 430 0 1 {name=l83 lab=dno}
C {lab_pin.sym} 1220 400 0 1 {name=l84 lab=vss}
T {wider than MNSW: dnm steps down at each turn-on} 940 330 0 0 0.2 0.2 {}
T {115 um: its source swings less between pulses at 125 C} 1240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNDUMPC l=0.26u w=3.2u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=ibo}
C {lab_pin.sym} 1520 430 0 1 {name=l87 lab=dnd}
C {lab_pin.sym} 1520 400 0 1 {name=l88 lab=vss}
T {equal to MNOUTC, ends on vdd} 1540 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPOUT l=0.26u w=3.2u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=vpg}
C {lab_pin.sym} 1820 430 0 1 {name=l91 lab=upm}
C {lab_pin.sym} 1820 400 0 1 {name=l92 lab=vdd}
T {amplifier sets its gate} 1840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPSW l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l93 lab=upm}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=upb}
C {lab_pin.sym} 2120 430 0 1 {name=l95 lab=upo}
C {lab_pin.sym} 2120 400 0 1 {name=l96 lab=vdd}
T {16 um: at 8 um it took 0.26 of the 0.34 V at code 15, ss, 125 C} 2140 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPDUMP l=0.13u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=upm}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=up}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=upd}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPOUTC l=0.13u w=6.4u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l101 lab=upo}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=pcaso}
C {lab_pin.sym} 320 630 0 1 {name=l103 lab=vcp}
C {lab_pin.sym} 320 600 0 1 {name=l104 lab=vdd}
T {never leaves vcp} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPDUMPC l=0.13u w=6.4u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l105 lab=upd}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=pcaso}
C {lab_pin.sym} 620 630 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l108 lab=vdd}
T {equal to MPOUTC, ends on vss} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNREP l=0.52u w=3.2u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l109 lab=dnr}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=nd}
C {lab_pin.sym} 920 630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l112 lab=vss}
T {half of MNOUT} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNREPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l113 lab=dnrc}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l115 lab=dnr}
C {lab_pin.sym} 1220 600 0 1 {name=l116 lab=vss}
T {half of MNSW, held on} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNREPC l=0.26u w=3.2u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l117 lab=rep}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 1520 630 0 1 {name=l119 lab=dnrc}
C {lab_pin.sym} 1520 600 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPREP l=0.26u w=3.2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=vpg}
C {lab_pin.sym} 1820 630 0 1 {name=l123 lab=upr}
C {lab_pin.sym} 1820 600 0 1 {name=l124 lab=vdd}
T {half of MPOUT} 1840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPREPS l=0.13u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l125 lab=upr}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2120 630 0 1 {name=l127 lab=uprc}
C {lab_pin.sym} 2120 600 0 1 {name=l128 lab=vdd}
T {half of MPSW, held on} 2140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPREPC l=0.13u w=6.4u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=uprc}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=pcasu}
C {lab_pin.sym} 20 830 0 1 {name=l131 lab=rep}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNTAIL l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l133 lab=tn}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=nb}
C {lab_pin.sym} 320 830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l136 lab=vss}
T {6.5 uA, cut from 25 to slow the loop at ff_cold} 340 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNINP l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l137 lab=an1}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=rep}
C {lab_pin.sym} 620 830 0 1 {name=l139 lab=tn}
C {lab_pin.sym} 620 800 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNINN l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l141 lab=an2}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=vcp}
C {lab_pin.sym} 920 830 0 1 {name=l143 lab=tn}
C {lab_pin.sym} 920 800 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPLD1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=an1}
C {lab_pin.sym} 1220 830 0 1 {name=l147 lab=an1}
C {lab_pin.sym} 1220 800 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPLD2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=an1}
C {lab_pin.sym} 1520 830 0 1 {name=l151 lab=vpg}
C {lab_pin.sym} 1520 800 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPTAIL l=0.5u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=vpc}
C {lab_pin.sym} 1820 830 0 1 {name=l155 lab=tp}
C {lab_pin.sym} 1820 800 0 1 {name=l156 lab=vdd}
T {5 uA, cut with MNTAIL} 1840 730 0 0 0.2 0.2 {}
T {2 um long, so the offset of unequal drain voltages stays small} 1240 730 0 0 0.2 0.2 {}
T {equal to MPLD1} 1540 730 0 0 0.2 0.2 {}
T {drains into MPLD3, not vpg} 940 730 0 0 0.2 0.2 {}
T {equal to MPSW} 40 530 0 0 0.2 0.2 {}
T {2 um long like the PMOS loads} 340 930 0 0 0.2 0.2 {}
T {equal to MNLD1} 640 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MPINP l=0.26u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l157 lab=tp}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=rep}
C {lab_pin.sym} 2120 830 0 1 {name=l159 lab=ap1}
C {lab_pin.sym} 2120 800 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPINN l=0.26u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=tp}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=vcp}
C {lab_pin.sym} 20 1030 0 1 {name=l163 lab=vpg}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNLD1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l165 lab=ap1}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=ap1}
C {lab_pin.sym} 320 1030 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNLD2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l169 lab=vpg}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=ap1}
C {lab_pin.sym} 620 1030 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=preset}
C {lab_pin.sym} 920 1030 0 1 {name=l175 lab=presetb}
C {lab_pin.sym} 920 1000 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l177 lab=presetb}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=preset}
C {lab_pin.sym} 1220 1030 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNTG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l181 lab=vcp}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=preset}
C {lab_pin.sym} 1520 1030 0 1 {name=l183 lab=pre}
C {lab_pin.sym} 1520 1000 0 1 {name=l184 lab=vss}
T {preset gate, from the buffer} 1540 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPTG l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l185 lab=pre}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=presetb}
C {lab_pin.sym} 1820 1030 0 1 {name=l187 lab=vcp}
C {lab_pin.sym} 1820 1000 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RP w=0.5e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l189 lab=vpc}
C {lab_pin.sym} 0 1630 0 1 {name=l190 lab=pcas}
T {I x R sets the cascode margin} 40 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1600 0 0 {name=RN w=0.5e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1570 0 1 {name=l191 lab=ib}
C {lab_pin.sym} 300 1630 0 1 {name=l192 lab=nb}
C {sg13g2_pr/cap_cmim.sym} 700 1600 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1570 0 1 {name=l193 lab=vpg}
C {lab_pin.sym} 700 1630 0 1 {name=l194 lab=ccz}
T {Miller, amp to replica node. Raised from 34 um for the slow corners at 0.6 and 0.8 V, where MPREP is in triode.} 740 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1600 0 0 {name=RZ w=0.5e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1570 0 1 {name=l289 lab=ccz}
C {lab_pin.sym} 2200 1630 0 1 {name=l290 lab=rep}
T {About 3.7 kOhm in series with CC. MPREP runs in triode, so its gm is low, and CC alone} 2240 1490 0 0 0.2 0.2 {}
T {put a right half plane zero near 25 MHz at ss_hot that took all of the phase margin.} 2240 1510 0 0 0.2 0.2 {}
T {Shortened from 10 um for ff_cold. The larger CC and the cut tails hold the slow corners.} 2240 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1800 0 0 {name=CG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1770 0 1 {name=l291 lab=vpg}
C {lab_pin.sym} 2200 1830 0 1 {name=l292 lab=vdd}
T {Holds the mirror gate against the switch edges that reach it through the gate-drain} 2240 1710 0 0 0.2 0.2 {}
T {capacitance of MPOUT, which runs in triode. RZ leaves vpg free above about 20 MHz without it.} 2240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=RIBO w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1570 0 1 {name=l195 lab=ib}
C {lab_pin.sym} 1000 1630 0 1 {name=l196 lab=ibo}
T {keeps cascode kicks off the replica} 1040 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1600 0 0 {name=CIBO model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l197 lab=ibo}
C {lab_pin.sym} 1300 1630 0 1 {name=l198 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=RPCO w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1570 0 1 {name=l199 lab=pcasu}
C {lab_pin.sym} 1600 1630 0 1 {name=l200 lab=pcaso}
C {sg13g2_pr/cap_cmim.sym} 1900 1600 0 0 {name=CPCO model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l201 lab=pcaso}
C {lab_pin.sym} 1900 1630 0 1 {name=l202 lab=vdd}
T {Switched-off currents are steered at the mirror drains into equal dump cascodes that end on the rails,} 0 1750 0 0 0.25 0.25 {}
T {so the output cascodes never leave vcp and no dump buffer is needed. The replica node sees the replica only.} 0 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l225 lab=nbp}
C {lab_pin.sym} -20 1200 0 0 {name=l226 lab=preset}
C {lab_pin.sym} 20 1230 0 1 {name=l227 lab=nb}
C {lab_pin.sym} 20 1200 0 1 {name=l228 lab=vss}
T {buffer bias only while preset is high} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNBG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l229 lab=nbp}
C {lab_pin.sym} 280 1200 0 0 {name=l230 lab=presetb}
C {lab_pin.sym} 320 1230 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l232 lab=vss}
T {pulls nbp down, minimum size} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNBT l=0.5u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l233 lab=bt}
C {lab_pin.sym} 580 1200 0 0 {name=l234 lab=nbp}
C {lab_pin.sym} 620 1230 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l236 lab=vss}
T {50 uA tail} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MNBI1 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l237 lab=bd}
C {lab_pin.sym} 880 1200 0 0 {name=l238 lab=vcp}
C {lab_pin.sym} 920 1230 0 1 {name=l239 lab=bt}
C {lab_pin.sym} 920 1200 0 1 {name=l240 lab=vss}
T {senses vcp, so the preset gate is inside the loop} 940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNBI2 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l241 lab=bo}
C {lab_pin.sym} 1180 1200 0 0 {name=l242 lab=vmid}
C {lab_pin.sym} 1220 1230 0 1 {name=l243 lab=bt}
C {lab_pin.sym} 1220 1200 0 1 {name=l244 lab=vss}
T {pair with MNBI1, vmid input} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPBL1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l246 lab=bd}
C {lab_pin.sym} 1520 1230 0 1 {name=l247 lab=bd}
C {lab_pin.sym} 1520 1200 0 1 {name=l248 lab=vdd}
T {long loads for gain} 1540 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPBL2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l250 lab=bd}
C {lab_pin.sym} 1820 1230 0 1 {name=l251 lab=bo}
C {lab_pin.sym} 1820 1200 0 1 {name=l252 lab=vdd}
T {matches MPBL1} 1840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MPBD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l254 lab=kb}
C {lab_pin.sym} 2120 1230 0 1 {name=l255 lab=bo}
C {lab_pin.sym} 2120 1200 0 1 {name=l256 lab=vdd}
T {output off unless preset is high and nbp carries bias} 2140 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPBO l=0.26u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l258 lab=bo}
C {lab_pin.sym} 20 1430 0 1 {name=l259 lab=pre}
C {lab_pin.sym} 20 1400 0 1 {name=l260 lab=vdd}
T {sources the 120 uA that C1 takes through R1 from cold} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MNBO l=0.5u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l261 lab=pre}
C {lab_pin.sym} 280 1400 0 0 {name=l262 lab=nbp}
C {lab_pin.sym} 320 1430 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 320 1400 0 1 {name=l264 lab=vss}
T {100 uA, pulls down a filter left above vmid} 340 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l265 lab=bo}
C {lab_pin.sym} 600 1430 0 1 {name=l266 lab=pre}
T {Miller, 1 pF: about 10 MHz with the 2 pF on vcp} 640 1330 0 0 0.2 0.2 {}
T {Preset buffer: a two-stage amplifier that holds vcp at vmid through the preset gate. It draws no current while preset is low.} 0 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MNBK l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l271 lab=k}
C {lab_pin.sym} 880 1400 0 0 {name=l272 lab=nbp}
C {lab_pin.sym} 920 1430 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l274 lab=vss}
T {about 12 uA once nbp is up} 940 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPBK l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 1220 1430 0 1 {name=l277 lab=k}
C {lab_pin.sym} 1220 1400 0 1 {name=l278 lab=vdd}
T {weak pull-up, about 1 uA} 1240 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MPBIV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l280 lab=k}
C {lab_pin.sym} 1520 1430 0 1 {name=l281 lab=kb}
C {lab_pin.sym} 1520 1400 0 1 {name=l282 lab=vdd}
T {minimum inverter} 1540 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNBIV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l283 lab=kb}
C {lab_pin.sym} 1780 1400 0 0 {name=l284 lab=k}
C {lab_pin.sym} 1820 1430 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l286 lab=vss}
T {minimum inverter} 1840 1330 0 0 0.2 0.2 {}
T {The output stage is held off until the bias runs, so an unbiased first stage cannot pull vcp to vdd at power-up.} 0 2030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MNCB l=0.52u w=3.2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l293 lab=pcasu}
C {lab_pin.sym} -20 2300 0 0 {name=l294 lab=nd}
C {lab_pin.sym} 20 2330 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 20 2300 0 1 {name=l296 lab=vss}
T {Icp/24, follows the code like MNOUT} 40 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2300 0 0 {name=MPCBS l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 280 2300 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 320 2330 0 1 {name=l299 lab=pcbs}
C {lab_pin.sym} 320 2300 0 1 {name=l300 lab=vdd}
T {MPSW/24, held on, copies the switch drop} 340 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2300 0 0 {name=MPCBD l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 1 {name=l301 lab=pcbs}
C {lab_pin.sym} 580 2300 0 0 {name=l302 lab=pcasu}
C {lab_pin.sym} 620 2330 0 1 {name=l303 lab=pcasu}
C {lab_pin.sym} 620 2300 0 1 {name=l304 lab=vdd}
T {MPOUTC/96: four times its density} 640 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2300 0 0 {name=MPLD3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2270 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 880 2300 0 0 {name=l306 lab=an2}
C {lab_pin.sym} 920 2330 0 1 {name=l307 lab=an2}
C {lab_pin.sym} 920 2300 0 1 {name=l308 lab=vdd}
T {diode for MNINN} 940 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=MPLD4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1180 2300 0 0 {name=l310 lab=an2}
C {lab_pin.sym} 1220 2330 0 1 {name=l311 lab=an3}
C {lab_pin.sym} 1220 2300 0 1 {name=l312 lab=vdd}
T {equal to MPLD3} 1240 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2300 0 0 {name=MNLD3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 1 {name=l313 lab=an3}
C {lab_pin.sym} 1480 2300 0 0 {name=l314 lab=an3}
C {lab_pin.sym} 1520 2330 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1520 2300 0 1 {name=l316 lab=vss}
T {equal to MNLD1} 1540 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2300 0 0 {name=MNLD4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 1 {name=l317 lab=vpg}
C {lab_pin.sym} 1780 2300 0 0 {name=l318 lab=an3}
C {lab_pin.sym} 1820 2330 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1820 2300 0 1 {name=l320 lab=vss}
T {pulls vpg down to about 0.1 V} 1840 2230 0 0 0.2 0.2 {}
T {Up cascode gate from a branch of the same code: Icp/24 through a copy of the up switch and a diode} 0 2080 0 0 0.25 0.25 {}
T {at four times the output cascode's density, so MPOUT keeps about one overdrive above the switch drop.} 0 2110 0 0 0.25 0.25 {}
T {With the fixed gate from RP the up current stopped near 330 to 365 uA at ss and 125 C. MPCC keeps pcas.} 0 2140 0 0 0.25 0.25 {}
T {The NMOS half of the amplifier drives vpg through mirrors, so vpg can fall to about 0.1 V at vcp 0.8 V with gain.} 0 2420 0 0 0.25 0.25 {}
