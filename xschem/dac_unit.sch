v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=TOP sim_pinnumber=1}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=BOTTOM sim_pinnumber=2}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cunit w=1.15u l=1.15u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BOTTOM}
T {1.15 um square: MIM.a width, MIM.f area, about 2.2 fF} -40 50 0 0 0.2 0.2 {}
