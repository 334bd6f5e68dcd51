v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VX sim_pinnumber=3}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=TOPP sim_pinnumber=4}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=TOPN sim_pinnumber=5}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=TOP sim_pinnumber=6}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=TOP_B sim_pinnumber=7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Macross_n w=12u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TOPP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TOP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TOPN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {across switch
Carries the differential tracking current. At VX the
NMOS is below threshold at slow_cold, so the PMOS sets
the 0.2 ns differential time constant there. Odd
finger counts give TOPP and TOPN equal junctions, so
opening the switch leaves no offset between the plates} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Macross_p w=25u l=0.25u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=TOPN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=TOP_B}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=TOPP}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
T {L = 0.25u against leakage: at code 0 or 255 a plate
near 1.06 V sits beside a gate at VDD, and per uS of
slow_cold conductance this length leaks a quarter of
what L = 0.13u does. Longer devices need more gate
area than TOP_B turns off in time} 160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mvx_p_n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=TOPP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=TOP}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VX}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {VX switches
Only set the common mode. The PMOS take the
across switch's length for the same leakage reason} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mvx_p_p w=4u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VX}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=TOP_B}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=TOPP}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mvx_n_n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=TOPN}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=TOP}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VX}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mvx_n_p w=4u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VX}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=TOP_B}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=TOPN}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
