v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -400 0 0 {name=p2 lab=rst}
C {opin.sym} -200 -400 0 0 {name=p3 lab=clk_logic}
C {iopin.sym} -100 -400 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M_half_reset1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=half_reset}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {reset holds q1 low} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M_half1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=half_reset}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=half_stack1}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=q1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {0.5u/0.25u: ample at 250 MHz} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M_half2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=half_stack1}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=half_latch}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M_half3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=half_latch}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=q1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M_half_reset2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=half_latch}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M_half4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=half_eval}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=in}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M_half5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=half_eval}
C {lab_pin.sym} 20 280 0 1 {name=l26 lab=half_stack2}
C {lab_pin.sym} -20 250 0 0 {name=l27 lab=in}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M_half6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l29 lab=half_stack2}
C {lab_pin.sym} 420 280 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l31 lab=half_latch}
C {lab_pin.sym} 420 250 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M_half7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l34 lab=q1}
C {lab_pin.sym} 780 250 0 0 {name=l35 lab=half_eval}
C {lab_pin.sym} 820 250 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M_half8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l37 lab=q1}
C {lab_pin.sym} 1220 280 0 1 {name=l38 lab=half_stack3}
C {lab_pin.sym} 1180 250 0 0 {name=l39 lab=in}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=vss}
T {clock on top keeps a high q off the stack node} 1260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M_half9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l41 lab=half_stack3}
C {lab_pin.sym} 1620 280 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1580 250 0 0 {name=l43 lab=half_eval}
C {lab_pin.sym} 1620 250 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=M_quarter1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 280 0 1 {name=l46 lab=quarter_stack1}
C {lab_pin.sym} 1980 250 0 0 {name=l47 lab=q2}
C {lab_pin.sym} 2020 250 0 1 {name=l48 lab=vdd}
T {same size, toggles at 125 MHz} 2060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M_quarter2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=quarter_stack1}
C {lab_pin.sym} 20 530 0 1 {name=l50 lab=quarter_latch}
C {lab_pin.sym} -20 500 0 0 {name=l51 lab=q1}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M_quarter3 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l53 lab=quarter_latch}
C {lab_pin.sym} 420 530 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l55 lab=q2}
C {lab_pin.sym} 420 500 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M_quarter4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 530 0 1 {name=l58 lab=quarter_eval}
C {lab_pin.sym} 780 500 0 0 {name=l59 lab=q1}
C {lab_pin.sym} 820 500 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M_quarter5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l61 lab=quarter_eval}
C {lab_pin.sym} 1220 530 0 1 {name=l62 lab=quarter_stack2}
C {lab_pin.sym} 1180 500 0 0 {name=l63 lab=q1}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=M_quarter6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l65 lab=quarter_stack2}
C {lab_pin.sym} 1620 530 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1580 500 0 0 {name=l67 lab=quarter_latch}
C {lab_pin.sym} 1620 500 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=M_quarter7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2020 530 0 1 {name=l70 lab=q2}
C {lab_pin.sym} 1980 500 0 0 {name=l71 lab=quarter_eval}
C {lab_pin.sym} 2020 500 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M_quarter8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=q2}
C {lab_pin.sym} 20 780 0 1 {name=l74 lab=quarter_stack3}
C {lab_pin.sym} -20 750 0 0 {name=l75 lab=q1}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=vss}
T {clock on top keeps a high q off the stack node} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M_quarter9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l77 lab=quarter_stack3}
C {lab_pin.sym} 420 780 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 380 750 0 0 {name=l79 lab=quarter_eval}
C {lab_pin.sym} 420 750 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M_quarter_reset l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l81 lab=q2}
C {lab_pin.sym} 820 780 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 780 750 0 0 {name=l83 lab=rst}
C {lab_pin.sym} 820 750 0 1 {name=l84 lab=vss}
T {q1 is held low in reset, so q2 would float} 860 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M_buffer1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1220 780 0 1 {name=l86 lab=clk_logic}
C {lab_pin.sym} 1180 750 0 0 {name=l87 lab=q2}
C {lab_pin.sym} 1220 750 0 1 {name=l88 lab=vdd}
T {1u/0.5u: 20 fF of logic at 62.5 MHz} 1260 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=M_buffer2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l89 lab=clk_logic}
C {lab_pin.sym} 1620 780 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1580 750 0 0 {name=l91 lab=q2}
C {lab_pin.sym} 1620 750 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 750 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 720 0 1 {name=l93 lab=q1}
C {lab_pin.sym} 2000 780 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l95 lab=q2}
C {lab_pin.sym} 0 1030 0 1 {name=l96 lab=vss}
