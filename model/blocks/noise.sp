Caurel model block run: comparator input-referred noise in its integration phase (.noise estimate)

* integrating.spice holds comparator_integrating, a copy of the corner's comparator netlist held
* in its integration phase: the tail conducts, the drains' reset devices are off, the latch
* NMOS pass the pair's current as they do once the drains have fallen, and the latch PMOS are
* off. The output reset PMOS are turned on to carry that current, and their noise is left out
* of the sum. The noise is read between the outputs, where the latch NMOS add little of their own.
.include integrating.spice
.param cm=0.61

* SUPPLY
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1

* INPUT
* The .noise input is the difference at the plates, around the conversion common mode.
vcommon inn_source 0 {cm}
vdifference inp_source inn_source dc 0 ac 1
rinp inp_source inp 50
rinn inn_source inn 50

* DEVICE UNDER TEST
* PD is held high, which settles the S-R latch while both outputs sit high.
xintegrating vdd 0 vdd vdd inp inn q qb comparator_integrating

* LOGIC LOAD
xflop flop_q flop_qn 0 q vdd vdd 0 sg13g2_dfrbp_1

.control
op
let drain_v = v(xintegrating.drain_p)
let output_v = v(xintegrating.set_b)
let tail_v = v(xintegrating.tail)
print drain_v output_v tail_v

* The solver stays at its default, because KLU breaks .noise.
noise v(xintegrating.set_b, xintegrating.reset_b) vdifference dec 10 1k 100g 1
setplot noise1
set filetype=ascii
write noise.raw
.endc

.end
