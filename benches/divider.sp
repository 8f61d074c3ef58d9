Oravo divider chain from the buffers at 3.2 GHz and 2.4 GHz, with its delayed reset
* div2, divreset and the buffer come from their schematics: none of them is
* drawn in this release, so every figure of this bench is a schematic figure.
.param supply={vdd} fin=3.2e9 tdown=200n

* buffers and reset on vsup, both dividers on their own source
vsup vdd 0 {supply}
vdiv vdiv 0 {supply}

* en rises at 10 ns and falls at tdown; 0.1 ns edges through 100 ohm
ven enable 0 pwl(0 0 9.95n 0 10.05n {supply} {tdown - 0.05n} {supply} {tdown + 0.05n} 0)
ren enable en 100
xreset en rst vdd 0 divreset

* tank stand-in: 0.33 V peak a side through 50 ohm
vtp tanksrcp 0 sin(0.6 0.33 {fin})
vtn tanksrcn 0 sin(0.6 -0.33 {fin})
rtp tanksrcp tp 50
rtn tanksrcn tn 50
xbufp tp outp en vdd 0 buffer
xbufn tn outn en vdd 0 buffer

* IP pins, wire to the divider, and 0 V sense sources for its input charge
cpinp outp 0 {cload}
cpinn outn 0 {cload}
cwirep outp 0 2f
cwiren outn 0 2f
vsensep outp clkp 0
vsensen outn clkn 0

* div2p and div2n pins, then the div4 pair into standard-cell clock pins
xfirst clkp clkn rst div2p div2n vdiv 0 div2
cdiv2p div2p 0 10f
cdiv2n div2n 0 10f
xsecond div2p div2n rst div4p div4n vdiv 0 div2
cdiv4p div4p 0 5f
cdiv4n div4n 0 5f

.options method=gear reltol=1e-4
.save v(en) v(rst) v(clkp) v(clkn) v(div2p) v(div2n) v(div4p) v(div4n) i(vdiv) i(vsensep) i(vsensen)
.tran 4p 210n 0 4p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 3.2 GHz: division errors, then en low for the reset's assert delay
run
wrdata divider_fast.dat v(en) v(rst) v(clkp) v(div2p) v(div2n) v(div4p) v(div4n)
destroy all

* 2.4 GHz with en held high: duty cycle, supply current and input charge
alterparam fin = 2.4e9
alterparam tdown = 1u
reset
tran 4p 300n 0 4p
wrdata divider_nominal.dat v(en) v(rst) v(clkp) v(clkn) v(div2p) v(div2n) v(div4p) v(div4n) i(vdiv) i(vsensep) i(vsensen)
.endc
.end
