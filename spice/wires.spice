* Estimated wire loads of the top level, until the core is extracted
* The tank straps to the coil get a series resistance too, because their loss adds to the coil's R.

.subckt wires tp tn tpc tnc ptail vbp outp outn vss
* tank straps to the coil ports, about 60 um of stacked upper metal each
rstrapp tp tpc 0.3
rstrapn tn tnc 0.3
cstrapp tp vss 12f
cstrapn tn vss 12f

* tank to buffer inputs
cbufp tp vss 4f
cbufn tn vss 4f

* tail and pair bias
cptail ptail vss 20f
cvbp vbp vss 5f

* output pins
coutp outp vss 8f
coutn outn vss 8f
.ends wires
