Oravo tuning coverage, every band code at both ends of vtune
.param supply={vdd} band=0 vt={vtune_min}
.csparam vtmin={vtune_min}
.csparam vtmax={vtune_max}
.include benches/fixture.spice

.save v(xdut.tp) v(xdut.tn)
.tran 4p 275n 0 4p
.control
set wr_singlescale
set wr_vecnames
foreach b 0 1 2 3 4 5 6 7
  alterparam band = $b
  alterparam vt = $&vtmin
  reset
  run
  wrdata tune_b{$b}_min.dat v(xdut.tp) v(xdut.tn)
  destroy all
  alterparam vt = $&vtmax
  reset
  run
  wrdata tune_b{$b}_max.dat v(xdut.tp) v(xdut.tn)
  destroy all
end
.endc
.end
