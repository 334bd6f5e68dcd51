Caurel model block run: noise of the kit's MOS and poly resistor models in .noise

* A plain resistor is the reference in both circuits, because its 4kT/R is the simulator's own.
.param load_resistance=2k divider_resistance=10k source_resistance=50
.csparam load_resistance={load_resistance} divider_resistance={divider_resistance}
.csparam source_resistance={source_resistance}
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* MOS
* One input-pair device in saturation on a 2 kohm load.
vgate gate_source 0 dc 0.5 ac 1
rgate gate_source gate {source_resistance}
xmos drain gate 0 0 sg13_lv_nmos w=16u l=0.5u ng=4
rload vdd drain {load_resistance}

* POLY RESISTOR
* An rppd in a divider with a 10 kohm resistor.
vbias bias_source 0 dc 0.6 ac 1
rbias bias_source bias {source_resistance}
xpoly bias divider 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
rdivider divider 0 {divider_resistance}

.control
op
let drain_v = v(drain)
let bias_v = v(bias)
let divider_v = v(divider)
let load_ohm = load_resistance
let divider_ohm = divider_resistance
let source_ohm = source_resistance
print drain_v bias_v divider_v load_ohm divider_ohm source_ohm

* Both points lie above the devices' 1/f corners. A single-point sweep makes no integrated
* plot, so each spectrum is the current plot when it is written. The solver stays at its
* default for .noise.
set filetype=ascii
noise v(drain) vgate lin 1 100meg 100meg 1
write mos.raw
noise v(divider) vbias lin 1 10meg 10meg 1
write poly.raw
.endc

.end
