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

* Wires from outp and outn to the dividers and between them
.subckt divwires outp outn div2p div2n div4p div4n vss
* outp and outn to the first divider's inputs
cdivinp outp vss 2f
cdivinn outn vss 2f

* first divider to the div2p and div2n pins and to the second divider
cdiv2p div2p vss 4f
cdiv2n div2n vss 4f

* div4 is for the band search: one standard-cell clock pin (about 3 fF) and its wire
cdiv4p div4p vss 5f
cdiv4n div4n vss 5f
.ends divwires
