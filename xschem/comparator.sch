v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 -660 0 0 {name=p3 lab=CLK sim_pinnumber=3}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=PD sim_pinnumber=4}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=INP sim_pinnumber=5}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=INN sim_pinnumber=6}
C {opin.sym} -400 -580 0 0 {name=p7 lab=Q sim_pinnumber=7}
C {opin.sym} -400 -560 0 0 {name=p8 lab=QB sim_pinnumber=8}
T {STRONGARM LATCH} -20 -760 0 0 0.3 0.3 {}
T {RESETS} -20 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mreset_drain_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=drain_p}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=Mreset_set_b w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=set_b}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=Mreset_reset_b w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 420 -570 0 1 {name=l11 lab=reset_b}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=Mreset_drain_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 620 -570 0 1 {name=l15 lab=drain_n}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=VDD}
T {latch pair
PMOS at L = 0.35u and NMOS at L = 0.5u keep
VTN + |VTP| near 0.8 V at ss, -40 C, so the pair
still regenerates with VDD at 1.06 V} 700 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -400 0 0 {name=Mlatch_p_set w=1.5u l=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 130 -400 0 0 {name=l18 lab=reset_b}
C {lab_pin.sym} 170 -370 0 1 {name=l19 lab=set_b}
C {lab_pin.sym} 170 -400 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -400 0 0 {name=Mlatch_p_reset w=1.5u l=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 430 -400 0 0 {name=l22 lab=set_b}
C {lab_pin.sym} 470 -370 0 1 {name=l23 lab=reset_b}
C {lab_pin.sym} 470 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=Mlatch_n_set w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l25 lab=set_b}
C {lab_pin.sym} 130 -200 0 0 {name=l26 lab=reset_b}
C {lab_pin.sym} 170 -170 0 1 {name=l27 lab=drain_p}
C {lab_pin.sym} 170 -200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -200 0 0 {name=Mlatch_n_reset w=1.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -230 0 1 {name=l29 lab=reset_b}
C {lab_pin.sym} 430 -200 0 0 {name=l30 lab=set_b}
C {lab_pin.sym} 470 -170 0 1 {name=l31 lab=drain_n}
C {lab_pin.sym} 470 -200 0 1 {name=l32 lab=VSS}
T {input pair
8 um2 a device gives 1.95 mV of offset sigma,
which dominates the 2.5 mV design point} 700 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=Minput_p w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l33 lab=drain_p}
C {lab_pin.sym} 130 0 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 170 30 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 170 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=Minput_n w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l37 lab=drain_n}
C {lab_pin.sym} 430 0 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 470 30 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 470 0 0 1 {name=l40 lab=VSS}
T {tail
A narrow tail limits the current, so the pair integrates
in moderate inversion with a gain near 6 against
the latch NMOS mismatch.} 700 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mtail w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 320 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l44 lab=VSS}
T {S-R LATCH} 1180 -760 0 0 0.3 0.3 {}
T {The StrongARM outputs drive the bottom device of each NAND stack.
Its channel is then formed in both held states, which keeps the load
on set_b and reset_b nearly independent of the last decision.} 1180 -720 0 0 0.2 0.2 {}
T {power-down inverter} 1180 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Mpower_down_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 1220 -370 0 1 {name=l47 lab=pd_b}
C {lab_pin.sym} 1220 -400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Mpower_down_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=pd_b}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VSS}
T {Q side: nand(set_b, QB)} 1380 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=Mq_p_set w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l54 lab=set_b}
C {lab_pin.sym} 1420 -370 0 1 {name=l55 lab=Q}
C {lab_pin.sym} 1420 -400 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=Mq_p_hold w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1620 -370 0 1 {name=l59 lab=Q}
C {lab_pin.sym} 1620 -400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=Mq_n_hold w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l61 lab=Q}
C {lab_pin.sym} 1380 -200 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 1420 -170 0 1 {name=l63 lab=q_stack}
C {lab_pin.sym} 1420 -200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=Mq_n_set w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=q_stack}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=set_b}
C {lab_pin.sym} 1420 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l68 lab=VSS}
T {QB side: nand(reset_b, Q, pd_b)} 1780 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=Mqb_p_reset w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l70 lab=reset_b}
C {lab_pin.sym} 1820 -370 0 1 {name=l71 lab=QB}
C {lab_pin.sym} 1820 -400 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=Mqb_p_hold w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 2020 -370 0 1 {name=l75 lab=QB}
C {lab_pin.sym} 2020 -400 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=Mqb_p_power_down w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2180 -400 0 0 {name=l78 lab=pd_b}
C {lab_pin.sym} 2220 -370 0 1 {name=l79 lab=QB}
C {lab_pin.sym} 2220 -400 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=Mqb_n_power_down w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l81 lab=QB}
C {lab_pin.sym} 1780 -200 0 0 {name=l82 lab=pd_b}
C {lab_pin.sym} 1820 -170 0 1 {name=l83 lab=qb_stack_top}
C {lab_pin.sym} 1820 -200 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mqb_n_hold w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l85 lab=qb_stack_top}
C {lab_pin.sym} 1780 0 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 1820 30 0 1 {name=l87 lab=qb_stack}
C {lab_pin.sym} 1820 0 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mqb_n_reset w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l89 lab=qb_stack}
C {lab_pin.sym} 1780 200 0 0 {name=l90 lab=reset_b}
C {lab_pin.sym} 1820 230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l92 lab=VSS}
