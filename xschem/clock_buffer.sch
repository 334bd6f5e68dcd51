v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=CLK sim_pinnumber=3}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=CMP_EN sim_pinnumber=4}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=PD sim_pinnumber=5}
C {opin.sym} -400 -400 0 0 {name=p6 lab=CLK_OUT sim_pinnumber=6}
C {opin.sym} -400 -380 0 0 {name=p7 lab=CMP_CLK sim_pinnumber=7}
T {INPUT BUFFER} -20 -300 0 0 0.3 0.3 {}
T {clk_b falls before CLK_OUT rises, so the gate below
is closed before the control can move CMP_EN} -20 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=Minput_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=clk_b}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=Minput_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=Mclock_out_p w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 220 -120 0 1 {name=l11 lab=CLK_OUT}
C {lab_pin.sym} 220 -150 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=Mclock_out_n w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l13 lab=CLK_OUT}
C {lab_pin.sym} 180 50 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 220 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l16 lab=VSS}
T {power-down inverter} 380 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=Mpower_down_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 420 -120 0 1 {name=l19 lab=pd_b}
C {lab_pin.sym} 420 -150 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=Mpower_down_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l21 lab=pd_b}
C {lab_pin.sym} 380 50 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 420 80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l24 lab=VSS}
T {COMPARATOR CLOCK GATE} 580 -300 0 0 0.3 0.3 {}
T {nand(clk_b, CMP_EN, pd_b), clk_b nearest the output} 580 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=Mgate_p_clock w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l26 lab=clk_b}
C {lab_pin.sym} 620 -120 0 1 {name=l27 lab=gate_b}
C {lab_pin.sym} 620 -150 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=Mgate_p_enable w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 780 -150 0 0 {name=l30 lab=CMP_EN}
C {lab_pin.sym} 820 -120 0 1 {name=l31 lab=gate_b}
C {lab_pin.sym} 820 -150 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=Mgate_p_power_down w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -150 0 0 {name=l34 lab=pd_b}
C {lab_pin.sym} 1020 -120 0 1 {name=l35 lab=gate_b}
C {lab_pin.sym} 1020 -150 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=Mgate_n_clock w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l37 lab=gate_b}
C {lab_pin.sym} 580 50 0 0 {name=l38 lab=clk_b}
C {lab_pin.sym} 620 80 0 1 {name=l39 lab=gate_stack_top}
C {lab_pin.sym} 620 50 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mgate_n_enable w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=gate_stack_top}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=CMP_EN}
C {lab_pin.sym} 620 280 0 1 {name=l43 lab=gate_stack}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=Mgate_n_power_down w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l45 lab=gate_stack}
C {lab_pin.sym} 580 450 0 0 {name=l46 lab=pd_b}
C {lab_pin.sym} 620 480 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l48 lab=VSS}
T {comparator clock driver
Drives the tail and the four resets with 20 to 80 %
edges near 30 ps at typical and 40 ps at slow_cold.} 1180 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=Mdriver_p w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l50 lab=gate_b}
C {lab_pin.sym} 1220 -120 0 1 {name=l51 lab=CMP_CLK}
C {lab_pin.sym} 1220 -150 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=Mdriver_n w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 20 0 1 {name=l53 lab=CMP_CLK}
C {lab_pin.sym} 1180 50 0 0 {name=l54 lab=gate_b}
C {lab_pin.sym} 1220 80 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 50 0 1 {name=l56 lab=VSS}
