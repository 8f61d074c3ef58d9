* Oravo top level: core, bias, coil and two output buffers
.include coil.spice
.include wires.spice

.subckt oravo vdd vss ibias en band0 band1 band2 vtune outp outn
xcore tp tn vtune band0 band1 band2 ptail vbp vdd vss core
xbias ibias en band0 band1 band2 ptail vbp vdd vss bias
xwires tp tn tpc tnc outp outn vss wires
xcoil tpc tnc vss coil
xbufp tp outp en vdd vss buffer
xbufn tn outn en vdd vss buffer
.ends oravo
