Oravo band search on the whole IP: target 192 (2.4 GHz), vtune at mid range, then at both ends
.param supply={vdd} vt={vtune_mid} vtmin={vtune_min} vtmax={vtune_max}
.include spice/oravo.spice

* vtune steps to its ends once the search is done (done is checked against the first step)
.param step_low=920n step_high=1020n stop=1120n

vsup vdd 0 {supply}
iref ibias 0 {ibias}
rref ibias 0 1meg
cref ibias 0 1p

ven enable 0 pwl(0 0 9.95n 0 10.05n {supply})
ren enable en 100
vauto autosrc 0 {supply}
rauto autosrc auto 1k

* ref at 50 MHz with 100 ps edges
vref refsrc 0 pulse(0 {supply} 5n 100p 100p 9.9n 20n)
rref2 refsrc refclk 100
crefclk refclk 0 5f

* band pins at code 3, which the search replaces
vb0 band0 0 {supply}
vb1 band1 0 {supply}
vb2 band2 0 0

* target 192 = 1100 0000
vhigh high 0 {supply}
vlow low 0 0

vvt tune 0 pwl(0 {vt} {step_low} {vt} {step_low+100p} {vtmin} {step_high} {vtmin} {step_high+100p} {vtmax})
rvt tune vtune 1k
cvt vtune 0 10p

xdut vdd 0 ibias en code0 code1 code2 vtune outp outn div2p div2n div4p div4n oravo
cp outp 0 {cload}
cn outn 0 {cload}
cdp div2p 0 10f
cdn div2n 0 10f

* Band search in Icarus. Bridges and the logic get edges and delays of tens of
* picoseconds, because the default 1 ns would swallow half a div4 period.
aread [en auto refclk band2 band1 band0 high high low low low low low low div4p div4n]
+ [d_en d_auto d_ref d_band2 d_band1 d_band0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_div4p d_div4n] read
.model read adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=10p fall_delay=10p
asearch [d_en d_auto d_ref d_band2 d_band1 d_band0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_div4p d_div4n]
+ [d_code2 d_code1 d_code0 d_done d_miss] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/search_cosim.vvp"] delay=10p
adrive [d_code2 d_code1 d_code0 d_done d_miss] [drive2 drive1 drive0 done miss] drive
.model drive dac_bridge out_low=0 out_high={supply} t_rise=30p t_fall=30p

* band code through the logic's output resistance
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k

.save v(xdut.tp) v(xdut.tn) v(en) v(done) v(miss) v(code0) v(code1) v(code2) v(vtune)
* An 8 ps step, where the other whole-IP benches take 4 ps, keeps this 1.1 us
* run to about six CPU minutes. In a 300 ns run at tt it read the tank 0.08 %
* (1.9 MHz) low against 4 ps, which counts and search_reach can carry.
* The deck keeps its own sources, without benches/sources.spice, and so runs
* with ngspice's default trapezoidal method and tolerances: with the sources'
* gear and reltol=1e-4 the run at tt took over twice as long.
.tran 4p {stop} 0 8p
.control
set wr_singlescale
set wr_vecnames
run
wrdata search.dat v(xdut.tp) v(xdut.tn) v(en) v(done) v(miss) v(code0) v(code1) v(code2) v(vtune)
.endc
.end
