v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=SAMPLE sim_pinnumber=3}
C {opin.sym} -400 -340 0 0 {name=p4 lab=TOP sim_pinnumber=4}
C {opin.sym} -400 -320 0 0 {name=p5 lab=TOP_B sim_pinnumber=5}
C {opin.sym} -400 -300 0 0 {name=p6 lab=TRACK sim_pinnumber=6}
C {opin.sym} -400 -280 0 0 {name=p7 lab=TRACK_B sim_pinnumber=7}
C {opin.sym} -400 -260 0 0 {name=p8 lab=DRIVE sim_pinnumber=8}
C {opin.sym} -400 -240 0 0 {name=p9 lab=DRIVE_B sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Minput1_p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAMPLE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sample_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {input buffer} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Minput1_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=sample_b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SAMPLE}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Minput2_p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=sample_b}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=sample}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Minput2_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=sample}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=sample_b}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mtop_logic_pa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=sample}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=top_request_b}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {TOP waits for DRIVE to fall} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mtop_logic_pb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=drive_late_b}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=top_request_b}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mtop_logic_na w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=top_request_b}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=sample}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=top_logic_mid}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mtop_logic_nb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l29 lab=top_logic_mid}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=drive_late_b}
C {lab_pin.sym} 220 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mtop_first_p w=0.75u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=top_request_b}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=top_pre}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=VDD}
T {TOP and TOP_B out of one stage} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mtop_first_n w=0.375u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=top_pre}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=top_request_b}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mtop_pass_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=top_pass}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=top_request_b}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=VSS}
T {pass gate matches the first inverter's delay} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=Mtop_pass_p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l45 lab=top_request_b}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=l47 lab=top_pass}
C {lab_pin.sym} 1020 200 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mtop_same_p w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=top_pre}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=TOP_B}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mtop_same_n w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l53 lab=TOP_B}
C {lab_pin.sym} 180 400 0 0 {name=l54 lab=top_pre}
C {lab_pin.sym} 220 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=Mtop_opposite_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=top_pass}
C {lab_pin.sym} 420 430 0 1 {name=l59 lab=TOP}
C {lab_pin.sym} 420 400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mtop_opposite_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l61 lab=TOP}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=top_pass}
C {lab_pin.sym} 620 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Mtop_delay1_p w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=TOP}
C {lab_pin.sym} 820 430 0 1 {name=l67 lab=top_late1}
C {lab_pin.sym} 820 400 0 1 {name=l68 lab=VDD}
T {TRACK waits for TOP} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mtop_delay1_n w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l69 lab=top_late1}
C {lab_pin.sym} 980 400 0 0 {name=l70 lab=TOP}
C {lab_pin.sym} 1020 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mtop_delay2_p w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=top_late1}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=top_late2}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mtop_delay2_n w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l77 lab=top_late2}
C {lab_pin.sym} 180 600 0 0 {name=l78 lab=top_late1}
C {lab_pin.sym} 220 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mtop_delay3_p w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l82 lab=top_late2}
C {lab_pin.sym} 420 630 0 1 {name=l83 lab=track_request_b}
C {lab_pin.sym} 420 600 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mtop_delay3_n w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l85 lab=track_request_b}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=top_late2}
C {lab_pin.sym} 620 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mtrack_first_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=track_request_b}
C {lab_pin.sym} 820 630 0 1 {name=l91 lab=track_pre}
C {lab_pin.sym} 820 600 0 1 {name=l92 lab=VDD}
T {finals sized for both arrays' switch gates} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=Mtrack_first_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l93 lab=track_pre}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=track_request_b}
C {lab_pin.sym} 1020 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mtrack_pass_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=track_pass}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=track_request_b}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=VSS}
T {pass gate matches the first inverter's delay} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Mtrack_pass_p w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l101 lab=track_request_b}
C {lab_pin.sym} 180 800 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 220 830 0 1 {name=l103 lab=track_pass}
C {lab_pin.sym} 220 800 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=Mtrack_same_p w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l106 lab=track_pre}
C {lab_pin.sym} 420 830 0 1 {name=l107 lab=TRACK_B}
C {lab_pin.sym} 420 800 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=Mtrack_same_n w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l109 lab=TRACK_B}
C {lab_pin.sym} 580 800 0 0 {name=l110 lab=track_pre}
C {lab_pin.sym} 620 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=Mtrack_opposite_p w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l114 lab=track_pass}
C {lab_pin.sym} 820 830 0 1 {name=l115 lab=TRACK}
C {lab_pin.sym} 820 800 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mtrack_opposite_n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l117 lab=TRACK}
C {lab_pin.sym} 980 800 0 0 {name=l118 lab=track_pass}
C {lab_pin.sym} 1020 830 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mtrack_delay1_p w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=TRACK}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=track_late1}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
T {DRIVE waits for TRACK} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Mtrack_delay1_n w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l125 lab=track_late1}
C {lab_pin.sym} 180 1000 0 0 {name=l126 lab=TRACK}
C {lab_pin.sym} 220 1030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=Mtrack_delay2_p w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l130 lab=track_late1}
C {lab_pin.sym} 420 1030 0 1 {name=l131 lab=track_late}
C {lab_pin.sym} 420 1000 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mtrack_delay2_n w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l133 lab=track_late}
C {lab_pin.sym} 580 1000 0 0 {name=l134 lab=track_late1}
C {lab_pin.sym} 620 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=Mdrive_logic_pa w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l138 lab=sample}
C {lab_pin.sym} 820 1030 0 1 {name=l139 lab=drive_logic_mid}
C {lab_pin.sym} 820 1000 0 1 {name=l140 lab=VDD}
T {DRIVE only with SAMPLE and TRACK low} 760 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=Mdrive_logic_pb w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l141 lab=drive_logic_mid}
C {lab_pin.sym} 980 1000 0 0 {name=l142 lab=track_late}
C {lab_pin.sym} 1020 1030 0 1 {name=l143 lab=drive_request}
C {lab_pin.sym} 1020 1000 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mdrive_logic_na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=drive_request}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=sample}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mdrive_logic_nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l149 lab=drive_request}
C {lab_pin.sym} 180 1200 0 0 {name=l150 lab=track_late}
C {lab_pin.sym} 220 1230 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mdrive_first_p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l154 lab=drive_request}
C {lab_pin.sym} 420 1230 0 1 {name=l155 lab=drive_pre}
C {lab_pin.sym} 420 1200 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mdrive_first_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l157 lab=drive_pre}
C {lab_pin.sym} 580 1200 0 0 {name=l158 lab=drive_request}
C {lab_pin.sym} 620 1230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mdrive_pass_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l161 lab=drive_pass}
C {lab_pin.sym} 780 1200 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 820 1230 0 1 {name=l163 lab=drive_request}
C {lab_pin.sym} 820 1200 0 1 {name=l164 lab=VSS}
T {pass gate matches the first inverter's delay} 760 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=Mdrive_pass_p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l165 lab=drive_request}
C {lab_pin.sym} 980 1200 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1020 1230 0 1 {name=l167 lab=drive_pass}
C {lab_pin.sym} 1020 1200 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mdrive_same_p w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=drive_pre}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=DRIVE}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=Mdrive_same_n w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l173 lab=DRIVE}
C {lab_pin.sym} 180 1400 0 0 {name=l174 lab=drive_pre}
C {lab_pin.sym} 220 1430 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Mdrive_opposite_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 380 1400 0 0 {name=l178 lab=drive_pass}
C {lab_pin.sym} 420 1430 0 1 {name=l179 lab=DRIVE_B}
C {lab_pin.sym} 420 1400 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=Mdrive_opposite_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l181 lab=DRIVE_B}
C {lab_pin.sym} 580 1400 0 0 {name=l182 lab=drive_pass}
C {lab_pin.sym} 620 1430 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=Mdrive_delay1_p w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l186 lab=DRIVE}
C {lab_pin.sym} 820 1430 0 1 {name=l187 lab=drive_late1}
C {lab_pin.sym} 820 1400 0 1 {name=l188 lab=VDD}
T {TOP and TRACK wait for DRIVE} 760 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mdrive_delay1_n w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l189 lab=drive_late1}
C {lab_pin.sym} 980 1400 0 0 {name=l190 lab=DRIVE}
C {lab_pin.sym} 1020 1430 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mdrive_delay2_p w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=drive_late1}
C {lab_pin.sym} 20 1630 0 1 {name=l195 lab=drive_late2}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=Mdrive_delay2_n w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l197 lab=drive_late2}
C {lab_pin.sym} 180 1600 0 0 {name=l198 lab=drive_late1}
C {lab_pin.sym} 220 1630 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 220 1600 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=Mdrive_delay3_p w=0.6u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l202 lab=drive_late2}
C {lab_pin.sym} 420 1630 0 1 {name=l203 lab=drive_late_b}
C {lab_pin.sym} 420 1600 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=Mdrive_delay3_n w=0.3u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l205 lab=drive_late_b}
C {lab_pin.sym} 580 1600 0 0 {name=l206 lab=drive_late2}
C {lab_pin.sym} 620 1630 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l208 lab=VSS}
