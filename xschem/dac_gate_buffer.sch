v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREF sim_pinnumber=1}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=IN sim_pinnumber=3}
C {opin.sym} -400 -340 0 0 {name=p4 lab=OUT sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mfirst_p w='0.6u*strength' l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=middle}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VREF}
T {a quarter of the last stage} -40 50 0 0 0.2 0.2 {}
T {the input swings to VDD, which only turns this PMOS harder off} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mfirst_n w='0.3u*strength' l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=middle}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mlast_p w='2.4u*strength' l=0.13u ng='max(1,floor(strength))' m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VREF}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=middle}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VREF}
T {strength 1 drives a DOWN line (39 um of gate and its route), 4 drives DRIVE} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mlast_n w='1.2u*strength' l=0.13u ng='max(1,floor(strength))' m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=middle}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
