v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -400 0 0 {name=p2 lab=rst}
C {opin.sym} -200 -400 0 0 {name=p3 lab=fb}
C {iopin.sym} -100 -400 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M_first_reset1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=first_reset}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {reset forces q1 low, the ring flushes in 4 cycles} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M_first1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=first_reset}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=first_stack1}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=twist}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {1u/0.5u: 3.4 GHz at ss_hot} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M_first2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=first_stack1}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=first_latch}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M_first3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=first_latch}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=twist}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M_first_reset2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=first_latch}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M_first4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=first_eval}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=in}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M_first5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=first_eval}
C {lab_pin.sym} 20 280 0 1 {name=l26 lab=first_stack2}
C {lab_pin.sym} -20 250 0 0 {name=l27 lab=in}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M_first6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l29 lab=first_stack2}
C {lab_pin.sym} 420 280 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l31 lab=first_latch}
C {lab_pin.sym} 420 250 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M_first7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l34 lab=q1}
C {lab_pin.sym} 780 250 0 0 {name=l35 lab=first_eval}
C {lab_pin.sym} 820 250 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M_first8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l37 lab=q1}
C {lab_pin.sym} 1220 280 0 1 {name=l38 lab=first_stack3}
C {lab_pin.sym} 1180 250 0 0 {name=l39 lab=in}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=vss}
T {clock on top keeps a high q off the stack node} 1260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M_first9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l41 lab=first_stack3}
C {lab_pin.sym} 1620 280 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1580 250 0 0 {name=l43 lab=first_eval}
C {lab_pin.sym} 1620 250 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=M_second1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 280 0 1 {name=l46 lab=second_stack1}
C {lab_pin.sym} 1980 250 0 0 {name=l47 lab=q1}
C {lab_pin.sym} 2020 250 0 1 {name=l48 lab=vdd}
T {1u eval stack keeps a held-high q2 from dipping, 2u output stack for a fast fb edge} 2060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M_second2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=second_stack1}
C {lab_pin.sym} 20 530 0 1 {name=l50 lab=second_latch}
C {lab_pin.sym} -20 500 0 0 {name=l51 lab=in}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M_second3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l53 lab=second_latch}
C {lab_pin.sym} 420 530 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l55 lab=q1}
C {lab_pin.sym} 420 500 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M_second4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 530 0 1 {name=l58 lab=second_eval}
C {lab_pin.sym} 780 500 0 0 {name=l59 lab=in}
C {lab_pin.sym} 820 500 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M_second5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l61 lab=second_eval}
C {lab_pin.sym} 1220 530 0 1 {name=l62 lab=second_stack2}
C {lab_pin.sym} 1180 500 0 0 {name=l63 lab=in}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=M_second6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l65 lab=second_stack2}
C {lab_pin.sym} 1620 530 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1580 500 0 0 {name=l67 lab=second_latch}
C {lab_pin.sym} 1620 500 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=M_second7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2020 530 0 1 {name=l70 lab=q2}
C {lab_pin.sym} 1980 500 0 0 {name=l71 lab=second_eval}
C {lab_pin.sym} 2020 500 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M_second8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=q2}
C {lab_pin.sym} 20 780 0 1 {name=l74 lab=second_stack3}
C {lab_pin.sym} -20 750 0 0 {name=l75 lab=in}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=vss}
T {clock on top keeps a high q off the stack node} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M_second9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l77 lab=second_stack3}
C {lab_pin.sym} 420 780 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 380 750 0 0 {name=l79 lab=second_eval}
C {lab_pin.sym} 420 750 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=M_third1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 820 780 0 1 {name=l82 lab=third_stack1}
C {lab_pin.sym} 780 750 0 0 {name=l83 lab=q2}
C {lab_pin.sym} 820 750 0 1 {name=l84 lab=vdd}
T {same as first} 860 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M_third2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l85 lab=third_stack1}
C {lab_pin.sym} 1220 780 0 1 {name=l86 lab=third_latch}
C {lab_pin.sym} 1180 750 0 0 {name=l87 lab=in}
C {lab_pin.sym} 1220 750 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=M_third3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l89 lab=third_latch}
C {lab_pin.sym} 1620 780 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1580 750 0 0 {name=l91 lab=q2}
C {lab_pin.sym} 1620 750 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 750 0 0 {name=M_third4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2020 780 0 1 {name=l94 lab=third_eval}
C {lab_pin.sym} 1980 750 0 0 {name=l95 lab=in}
C {lab_pin.sym} 2020 750 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M_third5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l97 lab=third_eval}
C {lab_pin.sym} 20 1030 0 1 {name=l98 lab=third_stack2}
C {lab_pin.sym} -20 1000 0 0 {name=l99 lab=in}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M_third6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l101 lab=third_stack2}
C {lab_pin.sym} 420 1030 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l103 lab=third_latch}
C {lab_pin.sym} 420 1000 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M_third7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 820 1030 0 1 {name=l106 lab=q3}
C {lab_pin.sym} 780 1000 0 0 {name=l107 lab=third_eval}
C {lab_pin.sym} 820 1000 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M_third8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l109 lab=q3}
C {lab_pin.sym} 1220 1030 0 1 {name=l110 lab=third_stack3}
C {lab_pin.sym} 1180 1000 0 0 {name=l111 lab=in}
C {lab_pin.sym} 1220 1000 0 1 {name=l112 lab=vss}
T {clock on top keeps a high q off the stack node} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M_third9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l113 lab=third_stack3}
C {lab_pin.sym} 1620 1030 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l115 lab=third_eval}
C {lab_pin.sym} 1620 1000 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M_fourth1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2020 1030 0 1 {name=l118 lab=fourth_stack1}
C {lab_pin.sym} 1980 1000 0 0 {name=l119 lab=q3}
C {lab_pin.sym} 2020 1000 0 1 {name=l120 lab=vdd}
T {same as first} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M_fourth2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l121 lab=fourth_stack1}
C {lab_pin.sym} 20 1280 0 1 {name=l122 lab=fourth_latch}
C {lab_pin.sym} -20 1250 0 0 {name=l123 lab=in}
C {lab_pin.sym} 20 1250 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=M_fourth3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 1 {name=l125 lab=fourth_latch}
C {lab_pin.sym} 420 1280 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 380 1250 0 0 {name=l127 lab=q3}
C {lab_pin.sym} 420 1250 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=M_fourth4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 820 1280 0 1 {name=l130 lab=fourth_eval}
C {lab_pin.sym} 780 1250 0 0 {name=l131 lab=in}
C {lab_pin.sym} 820 1250 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=M_fourth5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l133 lab=fourth_eval}
C {lab_pin.sym} 1220 1280 0 1 {name=l134 lab=fourth_stack2}
C {lab_pin.sym} 1180 1250 0 0 {name=l135 lab=in}
C {lab_pin.sym} 1220 1250 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1250 0 0 {name=M_fourth6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 1 {name=l137 lab=fourth_stack2}
C {lab_pin.sym} 1620 1280 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1580 1250 0 0 {name=l139 lab=fourth_latch}
C {lab_pin.sym} 1620 1250 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1250 0 0 {name=M_fourth7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2020 1280 0 1 {name=l142 lab=q4}
C {lab_pin.sym} 1980 1250 0 0 {name=l143 lab=fourth_eval}
C {lab_pin.sym} 2020 1250 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M_fourth8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=q4}
C {lab_pin.sym} 20 1530 0 1 {name=l146 lab=fourth_stack3}
C {lab_pin.sym} -20 1500 0 0 {name=l147 lab=in}
C {lab_pin.sym} 20 1500 0 1 {name=l148 lab=vss}
T {clock on top keeps a high q off the stack node} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M_fourth9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l149 lab=fourth_stack3}
C {lab_pin.sym} 420 1530 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 380 1500 0 0 {name=l151 lab=fourth_eval}
C {lab_pin.sym} 420 1500 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M_twist1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 820 1530 0 1 {name=l154 lab=twist_stack}
C {lab_pin.sym} 780 1500 0 0 {name=l155 lab=q4}
C {lab_pin.sym} 820 1500 0 1 {name=l156 lab=vdd}
T {and-or-invert twist, twist = not(q4 or (q1 and q3_inverse)); 1u over 0.6u keeps the count's twist rise near the old 0.6u inverter} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M_twist2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l157 lab=twist}
C {lab_pin.sym} 1220 1530 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l159 lab=q4}
C {lab_pin.sym} 1220 1500 0 1 {name=l160 lab=vss}
T {0.6u: twist carries the gate's extra drains, 0.3u lost the count above 3 GHz at ss_hot} 1260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M_buffer1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1620 1530 0 1 {name=l162 lab=fb}
C {lab_pin.sym} 1580 1500 0 0 {name=l163 lab=q2}
C {lab_pin.sym} 1620 1500 0 1 {name=l164 lab=vdd}
T {4u/2u: 15 fF of fb wire and pfd input} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M_buffer2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l165 lab=fb}
C {lab_pin.sym} 2020 1530 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1980 1500 0 0 {name=l167 lab=q2}
C {lab_pin.sym} 2020 1500 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 1 {name=l169 lab=in}
C {lab_pin.sym} 0 1780 0 1 {name=l170 lab=vss}
T {clock to four flops} 60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1750 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1720 0 1 {name=l171 lab=q1}
C {lab_pin.sym} 400 1780 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1750 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1720 0 1 {name=l173 lab=q2}
C {lab_pin.sym} 800 1780 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1750 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1720 0 1 {name=l175 lab=q3}
C {lab_pin.sym} 1200 1780 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1750 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1720 0 1 {name=l177 lab=q4}
C {lab_pin.sym} 1600 1780 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1750 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1720 0 1 {name=l179 lab=twist}
C {lab_pin.sym} 2000 1780 0 1 {name=l180 lab=vss}
T {q1 wire also runs to the twist gate} 460 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M_twist3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l181 lab=twist_stack}
C {lab_pin.sym} 20 2030 0 1 {name=l182 lab=twist}
C {lab_pin.sym} -20 2000 0 0 {name=l183 lab=q1}
C {lab_pin.sym} 20 2000 0 1 {name=l184 lab=vdd}
T {0.6u: light load on q1} 60 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=M_twist4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l185 lab=twist_stack}
C {lab_pin.sym} 420 2030 0 1 {name=l186 lab=twist}
C {lab_pin.sym} 380 2000 0 0 {name=l187 lab=q3_inverse}
C {lab_pin.sym} 420 2000 0 1 {name=l188 lab=vdd}
T {0.6u: light load on q3_inverse} 460 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=M_twist5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l189 lab=twist}
C {lab_pin.sym} 820 2030 0 1 {name=l190 lab=twist_series}
C {lab_pin.sym} 780 2000 0 0 {name=l191 lab=q1}
C {lab_pin.sym} 820 2000 0 1 {name=l192 lab=vss}
T {1u pair: the fold must act within half a clock, and still does at 3 GHz at ss_hot} 860 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M_twist6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l193 lab=twist_series}
C {lab_pin.sym} 1220 2030 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l195 lab=q3_inverse}
C {lab_pin.sym} 1220 2000 0 1 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2000 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 1 {name=l197 lab=q3_inverse}
C {lab_pin.sym} 1600 2030 0 1 {name=l198 lab=vss}
T {q3_inverse wire to the twist gate} 1660 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=M_q3_inverse1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2020 2030 0 1 {name=l200 lab=q3_inverse}
C {lab_pin.sym} 1980 2000 0 0 {name=l201 lab=q3}
C {lab_pin.sym} 2020 2000 0 1 {name=l202 lab=vdd}
T {Static not q3 for the fold. The fourth flop's latch carried it only while the clock was low, which left three gates for the low phase, and at ss with a 2 GHz clock high for 270 ps the fold missed and the ring kept its second cycle.} 2060 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=M_q3_inverse2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l203 lab=q3_inverse}
C {lab_pin.sym} 20 2280 0 1 {name=l204 lab=vss}
C {lab_pin.sym} -20 2250 0 0 {name=l205 lab=q3}
C {lab_pin.sym} 20 2250 0 1 {name=l206 lab=vss}
T {0.6u over 0.3u: q3 carries the fourth flop's latch too, and q3_inverse has a whole clock to settle} 60 2190 0 0 0.2 0.2 {}
