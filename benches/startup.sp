Oravo start-up from enable, no kick
.param supply={vdd} vt={vtune_mid}
.include benches/fixture.spice

.save v(xdut.tp) v(xdut.tn) v(vdd) v(xdut.xbias.tdrain)
.tran 4p 275n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(xdut.tp) v(xdut.tn) v(vdd) v(xdut.xbias.tdrain)
.endc
.end
