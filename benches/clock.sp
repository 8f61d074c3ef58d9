Oravo output clock from enable, band 3 at mid tuning and both ends of the range
.param supply={vdd} band=3 vt={vtune_mid}
.csparam vtmin={vtune_min}
.csparam vtmid={vtune_mid}
.csparam vtmax={vtune_max}
.csparam ibiasv={ibias}
.include benches/fixture.spice

* Mismatch probe, outside the IP. Its drawn width moves only when the kit's
* mismatch models are loaded, so a sample runs the one clock point that bounds
* the duty cycle (band 0 at vtune_max) and the nominal run runs all three.
xmmprobe 0 0 0 0 sg13_lv_nmos w=1u l=1u

* Band 3 runs until its tank amplitude has settled. The other points and the
* mismatch samples give only the clock's figures, so they stop at 200 ns.
.save v(outp) v(outn) v(xdut.tp) v(xdut.tn) i(vsup) v(ibias)
.tran 4p 275n 0 4p
.control
set wr_singlescale
set wr_vecnames
let sample = abs(@n.xmmprobe.nsg13_lv_nmos[w] - 1e-6) > 1e-12
if sample
  alterparam band = 0
  alterparam vt = $&vtmax
  reset
  tran 4p 200n 0 4p
  wrdata clock_b0_max.dat v(outp) v(outn) v(xdut.tp) v(xdut.tn)
else
  run
  wrdata clock_b3_mid.dat v(outp) v(outn) v(xdut.tp) v(xdut.tn)
  * supply current over the last 40 ns, less the bench's bias current
  meas tran isup avg i(vsup) from=235n to=275n
  let idd_ma = (-isup - ibiasv)*1e3
  echo "idd_ma = $&idd_ma"

  * Supply current while disabled, before en rises. It is a few uA, so the
  * bench's 1 Mohm on ibias is taken off as well as its 100 uA.
  meas tran ioff avg i(vsup) from=2n to=9.5n
  meas tran vref avg v(ibias) from=2n to=9.5n
  let idd_off_ua = (-ioff - ibiasv - vref/1e6)*1e6
  echo "idd_off_ua = $&idd_off_ua"
  destroy all

  * the fastest and slowest clocks
  alterparam band = 0
  alterparam vt = $&vtmax
  reset
  tran 4p 200n 0 4p
  wrdata clock_b0_max.dat v(outp) v(outn) v(xdut.tp) v(xdut.tn)
  destroy all
  alterparam band = 7
  alterparam vt = $&vtmin
  reset
  tran 4p 200n 0 4p
  wrdata clock_b7_min.dat v(outp) v(outn)
end
.endc
.end
