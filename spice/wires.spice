* Estimated wire loads of the top level, outside the drawn core
* The core's own wiring (straps to its top edge, ptail, vbp) comes from its extracted netlist.
* The tank straps from the core's edge to the coil get a series resistance too, because their loss adds to the coil's R.

.subckt wires tp tn tpc tnc outp outn vss
* tank straps from the core's top edge to the coil ports, about 60 um of stacked upper metal each
rstrapp tp tpc 0.3
rstrapn tn tnc 0.3
cstrapp tp vss 12f
cstrapn tn vss 12f

* tank to buffer inputs
cbufp tp vss 4f
cbufn tn vss 4f

* output pins
coutp outp vss 8f
coutn outn vss 8f
.ends wires
