Oravo tail headroom by element, bands 0 and 7 from enable
.param supply={vdd} vt={vtune_mid} band=0
.include benches/fixture.spice

.save v(xdut.tp) v(xdut.tn) v(vdd) v(xdut.xbias.tdrain) v(xdut.ptail)
+ v(xdut.xcore.ptail_sources) v(xdut.xcore.vss_sources) v(bit0) v(bit1) v(bit2)
* Same stop time as startup.sp: the settle time, and with it the instant that
* tail_headroom reads, is taken against the run's last cycles.
.tran 4p 275n 0 4p
.control
set wr_singlescale
set wr_vecnames
foreach code 0 7
  alterparam band = $code
  reset
  run
  wrdata headroom_band{$code}.dat v(xdut.tp) v(xdut.tn) v(vdd) v(xdut.xbias.tdrain) v(xdut.ptail) v(xdut.xcore.ptail_sources) v(xdut.xcore.vss_sources) v(bit0) v(bit1) v(bit2)
  destroy all
end
.endc
.end
