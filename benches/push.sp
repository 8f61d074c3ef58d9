Oravo supply pushing at one band code, vtune at mid range
.param supply={vdd_min} vt={vtune_mid}
.csparam vddlow={vdd_min}
.csparam vddhigh={vdd_max}
.include benches/fixture.spice

.save v(xdut.tp) v(xdut.tn) v(vdd) v(xdut.xbias.tdrain)
.tran 4p 150n 0 4p
.control
set wr_singlescale
set wr_vecnames
alterparam supply = $&vddlow
reset
run
wrdata push_low.dat v(xdut.tp) v(xdut.tn) v(vdd) v(xdut.xbias.tdrain)
destroy all
alterparam supply = $&vddhigh
reset
run
wrdata push_high.dat v(xdut.tp) v(xdut.tn) v(vdd) v(xdut.xbias.tdrain)
.endc
.end
