Oravo output clock and first divider from enable, band 3 at mid tuning and both ends of the range
.param supply={vdd} band=3 vt={vtune_mid}
.csparam vtmin={vtune_min}
.csparam vtmid={vtune_mid}
.csparam vtmax={vtune_max}
.include benches/fixture_ip.spice

* Mismatch probe, outside the IP. Its drawn width moves only when the kit's
* mismatch models are loaded, so a sample runs the one clock point that bounds
* the duty cycle (band 0 at vtune_max) and the nominal run runs all three.
xmmprobe 0 0 0 0 sg13_lv_nmos w=1u l=1u

* Band 3 runs until its tank amplitude has settled. The other points and the
* mismatch samples give only the clock's figures, so they stop sooner.
.save v(outp) v(outn) v(xdut.tp) v(xdut.tn) i(vsup) v(ibias) v(en) v(div2p) v(div2n) v(xdut.divrst)
.tran 4p 275n 0 4p
.control
set wr_singlescale
set wr_vecnames
let sample = abs(@n.xmmprobe.nsg13_lv_nmos[w] - 1e-6) gt 1e-12
if sample
  alterparam band = 0
  alterparam vt = $&vtmax
  reset
  tran 4p 200n 0 4p
  wrdata clock_b0_max.dat v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(en) v(div2p) v(div2n)
else
  run
  * supply current enabled and disabled, taken by the post once it has settled
  wrdata clock_b3_mid.dat v(outp) v(outn) v(xdut.tp) v(xdut.tn) i(vsup) v(ibias) v(en) v(div2p) v(div2n)
  destroy all

  * The fastest and slowest clocks take en low for 20 ns once the dividers run,
  * and restart cold under them. The run ends after the reset's second release.
  alterparam en_fall = 150n
  alterparam en_rise = 170n
  alterparam band = 0
  alterparam vt = $&vtmax
  reset
  tran 4p 320n 0 4p
  wrdata clock_b0_max.dat v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(en) v(div2p) v(div2n) v(xdut.divrst)
  destroy all
  alterparam band = 7
  alterparam vt = $&vtmin
  reset
  tran 4p 320n 0 4p
  wrdata clock_b7_min.dat v(outp) v(outn) v(en) v(div2p) v(div2n)
end
.endc
.end
