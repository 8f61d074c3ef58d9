* Oravo bench fixture for the benches that read only the tank: the oscillator
* and its buffers (oravo_osc), with the first divider's input in the dividers'
* place. The dividers and their reset run in fixture_ip.spice.
.include sources.spice
.include ../spice/oravo.spice

xdut vdd 0 ibias en band0 band1 band2 vtune outp outn oravo_osc
cp outp 0 {cload}
cn outn 0 {cload}

* the first divider's input at its limit (6 fF, row div_input_load) and its wire (2 fF)
cdivp outp 0 8f
cdivn outn 0 8f
