* Oravo analog top level: core, bias, coil, two output buffers and both divider stages.
* The band search's logic drives band0 to band2 and counts on div4p and div4n.

* oravo_osc is the oscillator and its buffers alone, the same six instances as
* in oravo below. The benches that read only the tank (startup, tune, push,
* core_tank, the model and phase-noise benches) run it with the first
* divider's input load in the divider's place, because the two dividers'
* 79 transistors doubled each of their runs. The clock bench runs oravo.
.include coil.spice
.include wires.spice

.subckt oravo_osc vdd vss ibias en band0 band1 band2 vtune outp outn
xcore tp tn vtune band0 band1 band2 ptail vbp vdd vss core
xbias ibias en band0 band1 band2 ptail vbp vdd vss bias
xwires tp tn tpc tnc outp outn vss wires
xcoil tpc tnc vss coil
xbufp tp outp en vdd vss buffer
xbufn tn outn en vdd vss buffer
.ends oravo_osc

.subckt oravo vdd vss ibias en band0 band1 band2 vtune outp outn div2p div2n div4p div4n
xcore tp tn vtune band0 band1 band2 ptail vbp vdd vss core
xbias ibias en band0 band1 band2 ptail vbp vdd vss bias
xwires tp tn tpc tnc outp outn vss wires
xcoil tpc tnc vss coil
xbufp tp outp en vdd vss buffer
xbufn tn outn en vdd vss buffer

* both dividers held low from en until the clock is valid
xdivwires outp outn div2p div2n div4p div4n vss divwires
xreset en divrst vdd vss divreset
xdiv2 outp outn divrst div2p div2n vdd vss div2
xdiv4 div2p div2n divrst div4p div4n vdd vss div2
.ends oravo
