v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @strength=1 @symname strength=@strength"
template="name=x1 strength=1"
}
V {}
S {}
E {}
B 4 -100 -60 100 60 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VREF dir=inout}
T {VREF} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout}
T {VSS} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=in}
T {IN} -95 -6 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
T {OUT} 95 -6 0 1 0.2 0.2 {}
T {dac_gate_buffer} -60 -90 0 0 0.3 0.3 {}
T {strength=@strength} -60 70 0 0 0.25 0.25 {}
