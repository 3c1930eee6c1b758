v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -400 0 0 {name=p2 lab=fb}
C {ipin.sym} -200 -400 0 0 {name=p3 lab=en}
C {opin.sym} -100 -400 0 0 {name=p4 lab=up}
C {opin.sym} 0 -400 0 0 {name=p5 lab=upb}
C {opin.sym} 100 -400 0 0 {name=p6 lab=dn}
C {opin.sym} 200 -400 0 0 {name=p7 lab=dnb}
C {iopin.sym} 300 -400 0 0 {name=p8 lab=vdd}
C {iopin.sym} 400 -400 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M_replica_p[7:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ref_flop}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ref_clock2g}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1.5u/2u/2u, eight separate copies: the div8 q2 output stage, clocked by the converter replica as div8 is} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M_replica_clock[7:0] l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ref_flop}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=ref_stack}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=ref_clock2g}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {clocked nmos, as in div8} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M_replica_eval[7:0] l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ref_stack}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {held on, as the div8 eval node is at this edge} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C_replica_load model=cparasitic C=92.3f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=ref_flop}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=vss}
T {div8 q2 wire and next flop gates for all eight copies, less the one buffer's gates. 92.3f keeps the flop and buffer delay and rail sensitivity of the single copy} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M_replica_buffer_p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l16 lab=ref_late}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ref_flop}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=vdd}
T {4u/2u: copy of the div8 fb buffer} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M_replica_buffer_n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=ref_late}
C {lab_pin.sym} 2020 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ref_flop}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=C_ref_wire model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l23 lab=ref_late}
C {lab_pin.sym} 0 280 0 1 {name=l24 lab=vss}
T {copy of the fb wire} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 250 0 0 {name=C_fb_wire model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 220 0 1 {name=l25 lab=fb}
C {lab_pin.sym} 400 280 0 1 {name=l26 lab=vss}
T {fb wire from div8} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M_ref_input_p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l28 lab=ref_clock_n}
C {lab_pin.sym} 780 250 0 0 {name=l29 lab=ref_late}
C {lab_pin.sym} 820 250 0 1 {name=l30 lab=vdd}
T {4u/2u: input buffer, same on both paths, its nmos split in two} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M_ref_input_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l31 lab=ref_clock_n}
C {lab_pin.sym} 1220 280 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l33 lab=ref_late}
C {lab_pin.sym} 1220 250 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3250 0 0 {name=M_ref_input_n_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3220 0 1 {name=l305 lab=ref_clock_n}
C {lab_pin.sym} 1220 3280 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 1180 3250 0 0 {name=l307 lab=ref_late}
C {lab_pin.sym} 1220 3250 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=M_fb_input_p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 280 0 1 {name=l36 lab=fb_clock_n}
C {lab_pin.sym} 1580 250 0 0 {name=l37 lab=fb}
C {lab_pin.sym} 1620 250 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=M_fb_input_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l39 lab=fb_clock_n}
C {lab_pin.sym} 2020 280 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1980 250 0 0 {name=l41 lab=fb}
C {lab_pin.sym} 2020 250 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3250 0 0 {name=M_fb_input_n_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3220 0 1 {name=l309 lab=fb_clock_n}
C {lab_pin.sym} 2020 3280 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 1980 3250 0 0 {name=l311 lab=fb}
C {lab_pin.sym} 2020 3250 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M_up_disarm l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l44 lab=up_arm}
C {lab_pin.sym} -20 500 0 0 {name=l45 lab=reset_n}
C {lab_pin.sym} 20 500 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3500 0 0 {name=M_up_disarm_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 20 3530 0 1 {name=l362 lab=up_arm}
C {lab_pin.sym} -20 3500 0 0 {name=l363 lab=reset_n}
C {lab_pin.sym} 20 3500 0 1 {name=l364 lab=vdd}
T {set by ref, 4u disarm in two and 3u clear in three} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M_up_arm1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l47 lab=up_arm}
C {lab_pin.sym} 420 530 0 1 {name=l48 lab=up_arm_stack}
C {lab_pin.sym} 380 500 0 0 {name=l49 lab=ref_clock_n}
C {lab_pin.sym} 420 500 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M_up_arm2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l51 lab=up_arm_stack}
C {lab_pin.sym} 820 530 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l53 lab=reset_n}
C {lab_pin.sym} 820 500 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M_up_set1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 530 0 1 {name=l56 lab=up_set_stack}
C {lab_pin.sym} 1180 500 0 0 {name=l57 lab=up_arm}
C {lab_pin.sym} 1220 500 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3500 0 0 {name=M_up_set1_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3470 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 1220 3530 0 1 {name=l314 lab=up_set_stack}
C {lab_pin.sym} 1180 3500 0 0 {name=l315 lab=up_arm}
C {lab_pin.sym} 1220 3500 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6500 0 0 {name=M_up_set1_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 6470 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 1220 6530 0 1 {name=l318 lab=up_set_stack}
C {lab_pin.sym} 1180 6500 0 0 {name=l319 lab=up_arm}
C {lab_pin.sym} 1220 6500 0 1 {name=l320 lab=vdd}
T {6u in three: fast set edge, arm on top, clock next to the state node} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=M_up_set2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l59 lab=up_set_stack}
C {lab_pin.sym} 1620 530 0 1 {name=l60 lab=up_state}
C {lab_pin.sym} 1580 500 0 0 {name=l61 lab=ref_clock_n}
C {lab_pin.sym} 1620 500 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3500 0 0 {name=M_up_set2_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3470 0 1 {name=l321 lab=up_set_stack}
C {lab_pin.sym} 1620 3530 0 1 {name=l322 lab=up_state}
C {lab_pin.sym} 1580 3500 0 0 {name=l323 lab=ref_clock_n}
C {lab_pin.sym} 1620 3500 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 6500 0 0 {name=M_up_set2_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 6470 0 1 {name=l325 lab=up_set_stack}
C {lab_pin.sym} 1620 6530 0 1 {name=l326 lab=up_state}
C {lab_pin.sym} 1580 6500 0 0 {name=l327 lab=ref_clock_n}
C {lab_pin.sym} 1620 6500 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M_up_clear l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l63 lab=up_state}
C {lab_pin.sym} 2020 530 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l65 lab=up_arm}
C {lab_pin.sym} 2020 500 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3500 0 0 {name=M_up_clear_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3470 0 1 {name=l345 lab=up_state}
C {lab_pin.sym} 2020 3530 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 1980 3500 0 0 {name=l347 lab=up_arm}
C {lab_pin.sym} 2020 3500 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6500 0 0 {name=M_up_clear_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6470 0 1 {name=l349 lab=up_state}
C {lab_pin.sym} 2020 6530 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 1980 6500 0 0 {name=l351 lab=up_arm}
C {lab_pin.sym} 2020 6500 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M_dn_disarm l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l68 lab=dn_arm}
C {lab_pin.sym} -20 750 0 0 {name=l69 lab=reset_n}
C {lab_pin.sym} 20 750 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3750 0 0 {name=M_dn_disarm_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3720 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 20 3780 0 1 {name=l366 lab=dn_arm}
C {lab_pin.sym} -20 3750 0 0 {name=l367 lab=reset_n}
C {lab_pin.sym} 20 3750 0 1 {name=l368 lab=vdd}
T {set by fb, 4u disarm in two and 3u clear in three} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=M_dn_arm1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l71 lab=dn_arm}
C {lab_pin.sym} 420 780 0 1 {name=l72 lab=dn_arm_stack}
C {lab_pin.sym} 380 750 0 0 {name=l73 lab=fb_clock_n}
C {lab_pin.sym} 420 750 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M_dn_arm2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l75 lab=dn_arm_stack}
C {lab_pin.sym} 820 780 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 780 750 0 0 {name=l77 lab=reset_n}
C {lab_pin.sym} 820 750 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M_dn_set1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 780 0 1 {name=l80 lab=dn_set_stack}
C {lab_pin.sym} 1180 750 0 0 {name=l81 lab=dn_arm}
C {lab_pin.sym} 1220 750 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3750 0 0 {name=M_dn_set1_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3720 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1220 3780 0 1 {name=l330 lab=dn_set_stack}
C {lab_pin.sym} 1180 3750 0 0 {name=l331 lab=dn_arm}
C {lab_pin.sym} 1220 3750 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6750 0 0 {name=M_dn_set1_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 6720 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 1220 6780 0 1 {name=l334 lab=dn_set_stack}
C {lab_pin.sym} 1180 6750 0 0 {name=l335 lab=dn_arm}
C {lab_pin.sym} 1220 6750 0 1 {name=l336 lab=vdd}
T {6u in three: fast set edge, arm on top, clock next to the state node} 1260 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=M_dn_set2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l83 lab=dn_set_stack}
C {lab_pin.sym} 1620 780 0 1 {name=l84 lab=dn_state}
C {lab_pin.sym} 1580 750 0 0 {name=l85 lab=fb_clock_n}
C {lab_pin.sym} 1620 750 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3750 0 0 {name=M_dn_set2_b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3720 0 1 {name=l337 lab=dn_set_stack}
C {lab_pin.sym} 1620 3780 0 1 {name=l338 lab=dn_state}
C {lab_pin.sym} 1580 3750 0 0 {name=l339 lab=fb_clock_n}
C {lab_pin.sym} 1620 3750 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 6750 0 0 {name=M_dn_set2_c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 6720 0 1 {name=l341 lab=dn_set_stack}
C {lab_pin.sym} 1620 6780 0 1 {name=l342 lab=dn_state}
C {lab_pin.sym} 1580 6750 0 0 {name=l343 lab=fb_clock_n}
C {lab_pin.sym} 1620 6750 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=M_dn_clear l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l87 lab=dn_state}
C {lab_pin.sym} 2020 780 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1980 750 0 0 {name=l89 lab=dn_arm}
C {lab_pin.sym} 2020 750 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3750 0 0 {name=M_dn_clear_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3720 0 1 {name=l353 lab=dn_state}
C {lab_pin.sym} 2020 3780 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 1980 3750 0 0 {name=l355 lab=dn_arm}
C {lab_pin.sym} 2020 3750 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6750 0 0 {name=M_dn_clear_c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6720 0 1 {name=l357 lab=dn_state}
C {lab_pin.sym} 2020 6780 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1980 6750 0 0 {name=l359 lab=dn_arm}
C {lab_pin.sym} 2020 6750 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M_up_first_p l=0.13u w=1.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l92 lab=up_inner}
C {lab_pin.sym} -20 1000 0 0 {name=l93 lab=up_state}
C {lab_pin.sym} 20 1000 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=M_up_first_p_b l=0.13u w=1.38u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 20 4030 0 1 {name=l370 lab=up_inner}
C {lab_pin.sym} -20 4000 0 0 {name=l371 lab=up_state}
C {lab_pin.sym} 20 4000 0 1 {name=l372 lab=vdd}
T {2.75u/1.13u in two: with the dn pass gate, centres the pump's zero over corners} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M_up_first_n l=0.13u w=0.565u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l95 lab=up_inner}
C {lab_pin.sym} 420 1030 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l97 lab=up_state}
C {lab_pin.sym} 420 1000 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4000 0 0 {name=M_up_first_n_b l=0.13u w=0.565u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l373 lab=up_inner}
C {lab_pin.sym} 420 4030 0 1 {name=l374 lab=vss}
C {lab_pin.sym} 380 4000 0 0 {name=l375 lab=up_state}
C {lab_pin.sym} 420 4000 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M_up_out_p l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 820 1030 0 1 {name=l100 lab=up}
C {lab_pin.sym} 780 1000 0 0 {name=l101 lab=up_inner}
C {lab_pin.sym} 820 1000 0 1 {name=l102 lab=vdd}
T {3u/1.5u: pump switch edges balanced over corners} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M_up_out_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l103 lab=up}
C {lab_pin.sym} 1220 1030 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l105 lab=up_inner}
C {lab_pin.sym} 1220 1000 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M_up_pass_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l107 lab=up_passed}
C {lab_pin.sym} 1620 1030 0 1 {name=l108 lab=up_state}
C {lab_pin.sym} 1580 1000 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1620 1000 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4000 0 0 {name=M_up_pass_n_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3970 0 1 {name=l385 lab=up_passed}
C {lab_pin.sym} 1620 4030 0 1 {name=l386 lab=up_state}
C {lab_pin.sym} 1580 4000 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 1620 4000 0 1 {name=l388 lab=vss}
T {1u/2u pass gate in two, in place of the first inverter} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M_up_pass_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l111 lab=up_state}
C {lab_pin.sym} 2020 1030 0 1 {name=l112 lab=up_passed}
C {lab_pin.sym} 1980 1000 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4000 0 0 {name=M_up_pass_p_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3970 0 1 {name=l381 lab=up_state}
C {lab_pin.sym} 2020 4030 0 1 {name=l382 lab=up_passed}
C {lab_pin.sym} 1980 4000 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 2020 4000 0 1 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M_up_out_n_p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l116 lab=upb}
C {lab_pin.sym} -20 1250 0 0 {name=l117 lab=up_passed}
C {lab_pin.sym} 20 1250 0 1 {name=l118 lab=vdd}
T {4u/3u, nmos in two: fast upb edge into the pump's up switch} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=M_up_out_n_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 1 {name=l119 lab=upb}
C {lab_pin.sym} 420 1280 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 380 1250 0 0 {name=l121 lab=up_passed}
C {lab_pin.sym} 420 1250 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4250 0 0 {name=M_up_out_n_n_b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4220 0 1 {name=l397 lab=upb}
C {lab_pin.sym} 420 4280 0 1 {name=l398 lab=vss}
C {lab_pin.sym} 380 4250 0 0 {name=l399 lab=up_passed}
C {lab_pin.sym} 420 4250 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=M_dn_first_p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 820 1280 0 1 {name=l124 lab=dn_inner}
C {lab_pin.sym} 780 1250 0 0 {name=l125 lab=dn_state}
C {lab_pin.sym} 820 1250 0 1 {name=l126 lab=vdd}
T {1.6u/0.65u, nmos in two: dn against dnb, set with the dn pass gate} 860 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=M_dn_first_n l=0.13u w=0.325u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l127 lab=dn_inner}
C {lab_pin.sym} 1220 1280 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1180 1250 0 0 {name=l129 lab=dn_state}
C {lab_pin.sym} 1220 1250 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4250 0 0 {name=M_dn_first_n_b l=0.13u w=0.325u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4220 0 1 {name=l377 lab=dn_inner}
C {lab_pin.sym} 1220 4280 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 1180 4250 0 0 {name=l379 lab=dn_state}
C {lab_pin.sym} 1220 4250 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=M_dn_out_p l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 1280 0 1 {name=l132 lab=dn}
C {lab_pin.sym} 1580 1250 0 0 {name=l133 lab=dn_inner}
C {lab_pin.sym} 1620 1250 0 1 {name=l134 lab=vdd}
T {3u/1.5u: pump switch edges balanced over corners} 1660 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1250 0 0 {name=M_dn_out_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 1 {name=l135 lab=dn}
C {lab_pin.sym} 2020 1280 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1980 1250 0 0 {name=l137 lab=dn_inner}
C {lab_pin.sym} 2020 1250 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M_dn_pass_n l=0.13u w=0.525u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l139 lab=dn_passed}
C {lab_pin.sym} 20 1530 0 1 {name=l140 lab=dn_state}
C {lab_pin.sym} -20 1500 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=M_dn_pass_n_b l=0.13u w=0.525u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=l389 lab=dn_passed}
C {lab_pin.sym} 20 4530 0 1 {name=l390 lab=dn_state}
C {lab_pin.sym} -20 4500 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 20 4500 0 1 {name=l392 lab=vss}
T {1.05u/2.1u pass gate in two: moves the zero at ss_hot 1.4 times as far as at ss_cold} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M_dn_pass_p l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l143 lab=dn_state}
C {lab_pin.sym} 420 1530 0 1 {name=l144 lab=dn_passed}
C {lab_pin.sym} 380 1500 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4500 0 0 {name=M_dn_pass_p_b l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4470 0 1 {name=l393 lab=dn_state}
C {lab_pin.sym} 420 4530 0 1 {name=l394 lab=dn_passed}
C {lab_pin.sym} 380 4500 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 420 4500 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M_dn_out_n_p l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 820 1530 0 1 {name=l148 lab=dnb}
C {lab_pin.sym} 780 1500 0 0 {name=l149 lab=dn_passed}
C {lab_pin.sym} 820 1500 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4500 0 0 {name=M_dn_out_n_p_b l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4470 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} 820 4530 0 1 {name=l406 lab=dnb}
C {lab_pin.sym} 780 4500 0 0 {name=l407 lab=dn_passed}
C {lab_pin.sym} 820 4500 0 1 {name=l408 lab=vdd}
T {4.5u/2.25u in two: fast dnb edge, sets the zero at ff_hot and 0.8 V} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M_dn_out_n_n l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l151 lab=dnb}
C {lab_pin.sym} 1220 1530 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l153 lab=dn_passed}
C {lab_pin.sym} 1220 1500 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4500 0 0 {name=M_dn_out_n_n_b l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4470 0 1 {name=l401 lab=dnb}
C {lab_pin.sym} 1220 4530 0 1 {name=l402 lab=vss}
C {lab_pin.sym} 1180 4500 0 0 {name=l403 lab=dn_passed}
C {lab_pin.sym} 1220 4500 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M_enable_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1620 1530 0 1 {name=l156 lab=hold}
C {lab_pin.sym} 1580 1500 0 0 {name=l157 lab=en}
C {lab_pin.sym} 1620 1500 0 1 {name=l158 lab=vdd}
T {static, outside the reset loop} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M_enable_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l159 lab=hold}
C {lab_pin.sym} 2020 1530 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1980 1500 0 0 {name=l161 lab=en}
C {lab_pin.sym} 2020 1500 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=M_reset_up l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l163 lab=reset_n}
C {lab_pin.sym} 20 1780 0 1 {name=l164 lab=reset_stack}
C {lab_pin.sym} -20 1750 0 0 {name=l165 lab=up_state}
C {lab_pin.sym} 20 1750 0 1 {name=l166 lab=vss}
T {3u and-or-invert, one gate in the reset loop} 60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1750 0 0 {name=M_reset_dn l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l167 lab=reset_stack}
C {lab_pin.sym} 420 1780 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 380 1750 0 0 {name=l169 lab=dn_state}
C {lab_pin.sym} 420 1750 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=M_reset_hold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l171 lab=reset_n}
C {lab_pin.sym} 820 1780 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 780 1750 0 0 {name=l173 lab=hold}
C {lab_pin.sym} 820 1750 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1750 0 0 {name=M_release_up l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1220 1780 0 1 {name=l176 lab=release}
C {lab_pin.sym} 1180 1750 0 0 {name=l177 lab=up_state}
C {lab_pin.sym} 1220 1750 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1750 0 0 {name=M_release_dn l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1620 1780 0 1 {name=l180 lab=release}
C {lab_pin.sym} 1580 1750 0 0 {name=l181 lab=dn_state}
C {lab_pin.sym} 1620 1750 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1750 0 0 {name=M_release_hold l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 1 {name=l183 lab=release}
C {lab_pin.sym} 2020 1780 0 1 {name=l184 lab=reset_n}
C {lab_pin.sym} 1980 1750 0 0 {name=l185 lab=hold}
C {lab_pin.sym} 2020 1750 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C_reset model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l187 lab=reset_n}
C {lab_pin.sym} 0 2030 0 1 {name=l188 lab=vss}
T {reset line to both flops, 10f sets the reset pulse without adding mismatch} 60 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=M_converter_a_p[7:0] l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 20 2280 0 1 {name=l190 lab=ref_a}
C {lab_pin.sym} -20 2250 0 0 {name=l191 lab=ref}
C {lab_pin.sym} 20 2250 0 1 {name=l192 lab=vdd}
T {1u/0.5u eight times over: stands in for the div2 latch that feeds the converter, and turns the ref edge to the converter's polarity. The whole converter replica, wires and edge included, is eight copies in parallel, which keeps every stage's delay and rail sensitivity and divides its threshold spread by 2.8. The m=1 devices are vector instances, so each copy draws its own L and W and those draws average as well} 60 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2250 0 0 {name=M_converter_a_n[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2220 0 1 {name=l193 lab=ref_a}
C {lab_pin.sym} 420 2280 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 380 2250 0 0 {name=l195 lab=ref}
C {lab_pin.sym} 420 2250 0 1 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2250 0 0 {name=C_converter_a model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 800 2220 0 1 {name=l197 lab=ref_a}
C {lab_pin.sym} 800 2280 0 1 {name=l198 lab=vss}
T {eight short wires} 860 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=M_converter_b_p[7:0] l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1220 2280 0 1 {name=l200 lab=ref_co}
C {lab_pin.sym} 1180 2250 0 0 {name=l201 lab=ref_ci}
C {lab_pin.sym} 1220 2250 0 1 {name=l202 lab=vdd}
T {3u/1.5u, eight copies: the converter's first inverter} 1260 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2250 0 0 {name=M_converter_b_n[7:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2220 0 1 {name=l203 lab=ref_co}
C {lab_pin.sym} 1620 2280 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1580 2250 0 0 {name=l205 lab=ref_ci}
C {lab_pin.sym} 1620 2250 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 2250 0 0 {name=C_converter_b model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 2000 2220 0 1 {name=l207 lab=ref_co}
C {lab_pin.sym} 2000 2280 0 1 {name=l208 lab=vss}
T {eight copies of the co wire} 2060 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2500 0 0 {name=R_converter_edge w=4e-6 l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2470 0 1 {name=l300 lab=ref_a}
C {lab_pin.sym} 0 2530 0 1 {name=l301 lab=ref_ci}
T {4u x 16u rppd and 11.31u cmim give ref_ci a slow edge like the converter's ac-coupled input. They are the 0.5u rppd and 4u cmim that made both paths move alike with the rail at tt, ss_hot and ff_cold, at an eighth of the resistance and eight times the capacitance} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2750 0 0 {name=C_converter_edge model=cap_cmim w=11.31u l=11.31u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2720 0 1 {name=l303 lab=ref_ci}
C {lab_pin.sym} 2000 2780 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2500 0 0 {name=M_converter_c_p[7:0] l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2470 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 420 2530 0 1 {name=l212 lab=ref_cx}
C {lab_pin.sym} 380 2500 0 0 {name=l213 lab=ref_co}
C {lab_pin.sym} 420 2500 0 1 {name=l214 lab=vdd}
T {3u/1.5u, eight copies: the converter's gain stage} 460 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=M_converter_c_n[7:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2470 0 1 {name=l215 lab=ref_cx}
C {lab_pin.sym} 820 2530 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 780 2500 0 0 {name=l217 lab=ref_co}
C {lab_pin.sym} 820 2500 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2500 0 0 {name=C_converter_c model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 1 {name=l219 lab=ref_cx}
C {lab_pin.sym} 1200 2530 0 1 {name=l220 lab=vss}
T {eight copies of the cx wire} 1260 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2500 0 0 {name=M_converter_d_p[7:0] l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1620 2530 0 1 {name=l222 lab=ref_clock2g}
C {lab_pin.sym} 1580 2500 0 0 {name=l223 lab=ref_cx}
C {lab_pin.sym} 1620 2500 0 1 {name=l224 lab=vdd}
T {6u/3u, eight copies: the converter's output inverter} 1660 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2500 0 0 {name=M_converter_d_n[7:0] l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2470 0 1 {name=l225 lab=ref_clock2g}
C {lab_pin.sym} 2020 2530 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1980 2500 0 0 {name=l227 lab=ref_cx}
C {lab_pin.sym} 2020 2500 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2750 0 0 {name=C_converter_d model=cparasitic C=88f spiceprefix=X}
C {lab_pin.sym} 0 2720 0 1 {name=l229 lab=ref_clock2g}
C {lab_pin.sym} 0 2780 0 1 {name=l230 lab=vss}
T {eight copies of the div2 out and div8 in wires} 60 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2750 0 0 {name=M_clock_load_p[7:0] l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2720 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 420 2780 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} 380 2750 0 0 {name=l233 lab=ref_clock2g}
C {lab_pin.sym} 420 2750 0 1 {name=l234 lab=vdd}
T {6.5u/8u, eight copies: the div8 clock gates less the replica flop's own 1.5u/2u} 460 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2750 0 0 {name=M_clock_load_n[7:0] l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2720 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 820 2780 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 780 2750 0 0 {name=l237 lab=ref_clock2g}
C {lab_pin.sym} 820 2750 0 1 {name=l238 lab=vss}
T {Further instances of the split devices. The kit draws length per instance, so splitting a device averages that draw, which a wider single device does not.} -400 2900 0 0 0.2 0.2 {}
