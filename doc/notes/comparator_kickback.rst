Comparator kickback onto floating top plates
============================================

In the first typical run of the whole converter, the decision of bit 2 at the
centre of code 4 read +3.6 mV at the top plates as a 0, and the mirror case at
code 251 read -3.2 mV as a 1. The plate difference swung by about 8 mV within
0.5 ns of the ``CMP_CLK`` edge and took about 2 ns to come back.

We rebuilt the decision and offset testbenches with floating plates (see the
comparator design note, section Testbenches). With the bottom nodes driven
through 50 ohm they do not show the fault. The kick that the current
comparator puts on the plate difference before it has decided is under
0.1 mV, and the largest excursion (1.7 mV at typical, 2.5 mV at fast_hot)
comes after regeneration and goes the way of the decision. The charge it
leaves behind is about 0.2 mV, and the decisions at 1.5 mV after six large
ones of the other sign come out right at typical, slow_cold and fast_hot.

The kick that matters is common mode. At typical each plate falls by about
39 mV during a decision: about 10 mV in the first 0.1 ns, while the tail node
falls from 0.51 to 0.25 V and the pair's channels form, and the rest while
the drains fall to ground. The converter turns part of it into a difference,
because the bottom plates are driven through the DAC drivers, whose time
constant (about 0.25 ns for a weight) is as long as the decision, and near
the ends of the range one array's bottoms sit mostly on PMOS drivers from
VREF and the other's on NMOS drivers to ground.

We checked this in a scratch deck of the decision testbench with 800 ohm on
the INP bottom node, 400 ohm on the INN bottom node and 40 fF on each bottom
node. The plate difference then swung by -10.5 mV at typical, about as much
as in the converter, and all four checked small decisions came out low,
including +1.17 mV and +1.6 mV. The 800 and 400 ohm are a stand-in chosen to
match the size of the swing, not values taken from the DAC.

Remedies tried in the scratch deck, at typical:

================================== ===================== ==================
Change                             difference swing      common-mode swing
================================== ===================== ==================
none (16 / 0.5 um pair)            -10.5 mV              -47 mV
10 / 0.5 um pair (5 um2)           -8.8 mV               -34 mV
6 fF from CLK to each input        -9.1 / +10.2 mV       -34 mV
12 fF from CLK to each input       -7.9 / +18.5 mV       -23 mV
================================== ===================== ==================

A smaller pair helps only in proportion to its gate area. Capacitance from
the clock cancels some common-mode charge, but on the wrong time scale, so it
adds a kick of the other sign. Cross-coupled neutralisation capacitors cancel
only the difference kick of the drains, which is not the term at fault, and
they add common-mode charge, so they were not tried. The comparator is
unchanged for now.

Two directions remain: lowering the common-mode charge that the pair draws
before it decides (for example a tail that turns off once the outputs split,
or input devices that stay in inversion through reset), and making the two
arrays' bottom-plate impedances equal during the decision. The second lies in
the DAC drivers, where it was fixed (see the note on DAC driver kickback).
The sign-off testbenches drive the bottom nodes through 50 ohm and cannot show
this fault. The kickback design run (``make kickback``) carries the real
arrays and shows it.
