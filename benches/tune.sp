Oravo tuning coverage, one pair: band p at vtune_min and band p + 1 at vtune_max
.param supply={vdd} band={pair} vt={vtune_min}
.csparam vtmax={vtune_max}
.csparam upper={pair + 1 - 8*floor((pair + 1)/8)}
.include benches/fixture.spice

.save v(xdut.tp) v(xdut.tn)
.tran 4p 275n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata tune_min.dat v(xdut.tp) v(xdut.tn)
destroy all

* band 0 follows band 7, so pair 7 holds both ends of the range
alterparam band = $&upper
alterparam vt = $&vtmax
reset
run
wrdata tune_max.dat v(xdut.tp) v(xdut.tn)
.endc
.end
