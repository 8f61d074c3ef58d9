Oravo output clock from enable, band 3 at mid tuning and both ends of the range
.param supply={vdd} band=3 vt={vtune_mid}
.csparam vtmin={vtune_min}
.csparam vtmid={vtune_mid}
.csparam vtmax={vtune_max}
.csparam ibiasv={ibias}
.include benches/fixture.spice

.save v(outp) v(outn) v(xdut.tp) v(xdut.tn) i(vsup)
.tran 4p 200n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata clock_b3_mid.dat v(outp) v(outn) v(xdut.tp) v(xdut.tn)
* supply current over the last 40 ns, less the bench's bias current
meas tran isup avg i(vsup) from=160n to=200n
let idd_ma = (-isup - ibiasv)*1e3
echo "idd_ma = $&idd_ma"
destroy all

* the fastest and slowest clocks
alterparam band = 0
alterparam vt = $&vtmax
reset
run
wrdata clock_b0_max.dat v(outp) v(outn)
destroy all
alterparam band = 7
alterparam vt = $&vtmin
reset
run
wrdata clock_b7_min.dat v(outp) v(outn)
.endc
.end
