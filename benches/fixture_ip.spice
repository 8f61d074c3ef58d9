* Oravo bench fixture for the whole IP: oscillator, buffers, both dividers and their reset
.include sources.spice
.include ../spice/oravo.spice

xdut vdd 0 ibias en band0 band1 band2 vtune outp outn div2p div2n div4p div4n oravo
cp outp 0 {cload}
cn outn 0 {cload}

* div2p and div2n pins
cdp div2p 0 10f
cdn div2n 0 10f
