v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREF sim_pinnumber=1}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VX sim_pinnumber=3}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rdivider0 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vx_top1}
T {ten 100 kOhm units, 3 over 7 gives 0.70 VREF at 1 uA} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rdivider1 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=vx_top1}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vx_top2}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rdivider2 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=vx_top2}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=VX}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rdivider3 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=VX}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vx_low1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rdivider4 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vx_low1}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vx_low2}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rdivider5 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=vx_low2}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=vx_low3}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rdivider6 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=vx_low3}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=vx_low4}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=Rdivider7 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l15 lab=vx_low4}
C {lab_pin.sym} 200 230 0 0 {name=l16 lab=vx_low5}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=Rdivider8 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l17 lab=vx_low5}
C {lab_pin.sym} 400 230 0 0 {name=l18 lab=vx_low6}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=Rdivider9 w=0.5u l=192u b=0 body=VSS m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l19 lab=vx_low6}
C {lab_pin.sym} 600 230 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=Cvx w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l21 lab=VX}
C {lab_pin.sym} 800 230 0 0 {name=l22 lab=VSS}
T {about 2 pF holds VX against the top-plate kick} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=Cvref0 w=74u l=74u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l23 lab=VREF}
C {lab_pin.sym} 1000 230 0 0 {name=l24 lab=VSS}
T {three of 5476 um2 (MIM.g), 22 pF at cap_bcs} 960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cvref1 w=74u l=74u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=VREF}
C {lab_pin.sym} 0 430 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Cvref2 w=74u l=74u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 200 430 0 0 {name=l28 lab=VSS}
