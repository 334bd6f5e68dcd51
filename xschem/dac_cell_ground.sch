v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VIN sim_pinnumber=4}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=BOTTOM sim_pinnumber=5}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=D sim_pinnumber=6}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=TRACK sim_pinnumber=7}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=TRACK_B sim_pinnumber=8}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=DRIVE sim_pinnumber=9}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=DRIVE_B sim_pinnumber=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mtrack_n w='max(0.15u,0.16u*units)' l=0.35u ng='max(1,floor(units/16))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BOTTOM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRACK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {L 0.35 um from the switch sweep: most conductance per gate charge at slow_cold} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mtrack_p w='max(0.15u,0.32u*units)' l=0.35u ng='max(1,floor(units/16))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=TRACK_B}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=BOTTOM}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
T {0.16 um a unit keeps the input lag under 0.5 ns at the ripple trough} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mup_data w='2.8*max(0.15u,0.12u*units)' l=0.13u ng='max(1,floor(units/16))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VREF}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=data_b}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=up}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VREF}
T {2.8 times the NMOS, balanced between fast_hot and fs at 1.32 V, -40 C} 360 50 0 0 0.2 0.2 {}
T {well on VREF, so VDD sets neither rail} 360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mup_enable w='2.8*max(0.15u,0.12u*units)' l=0.13u ng='max(1,floor(units/16))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=up}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=DRIVE_B}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=BOTTOM}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mdown_enable w='max(0.15u,0.12u*units)' l=0.13u ng='max(1,floor(units/16))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=BOTTOM}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=DRIVE}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=down}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {enable devices sit on BOTTOM to keep its junction small} 760 50 0 0 0.2 0.2 {}
T {gates swing to VREF, as the pull-up's do} 760 90 0 0 0.2 0.2 {}
T {0.12 um a unit halves the kick error left by the process skew} 760 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mdown_data w='max(0.15u,0.12u*units)' l=0.13u ng='max(1,floor(units/16))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=down}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=data_b}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Minvert_p w='max(0.6u,0.1u*units)' l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=VREF}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=D}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=data_b}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VREF}
T {ground-start half inverts D first, on VREF and scaled for the driver gates} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Minvert_n w='max(0.3u,0.05u*units)' l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l29 lab=data_b}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=D}
C {lab_pin.sym} 220 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l32 lab=VSS}
