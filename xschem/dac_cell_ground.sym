v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @units=1 @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
B 4 -100 -120 100 120 {}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
T {VDD} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
T {VSS} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VREF dir=inout}
T {VREF} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VIN dir=inout}
T {VIN} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=BOTTOM dir=inout}
T {BOTTOM} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=D dir=in}
T {D} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TRACK dir=in}
T {TRACK} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TRACK_B dir=in}
T {TRACK_B} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=DRIVE dir=in}
T {DRIVE} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=DRIVE_B dir=in}
T {DRIVE_B} -95 74 0 0 0.2 0.2 {}
T {dac_cell_ground} -60 -150 0 0 0.3 0.3 {}
T {units=@units} -60 130 0 0 0.25 0.25 {}
