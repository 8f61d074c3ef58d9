* Oravo bench sources: supply, bias current, en, band code and vtune.
* Included by fixture.spice (the oscillator) and fixture_ip.spice (the whole IP).

vsup vdd 0 {supply}
iref ibias 0 {ibias}
rref ibias 0 1meg
cref ibias 0 1p

* en crosses half supply at 10 ns. A bench can take it low from en_fall to en_rise.
.param en_fall=1 en_rise=2
ven enable 0 pwl(0 0 9.95n 0 10.05n {supply} {en_fall-50p} {supply} {en_fall+50p} 0 {en_rise-50p} 0 {en_rise+50p} {supply})
ren enable en 100

vb0 bit0 0 {supply*(band-2*floor(band/2))}
vb1 bit1 0 {supply*(floor(band/2)-2*floor(band/4))}
vb2 bit2 0 {supply*floor(band/4)}
rb0 bit0 band0 1k
rb1 bit1 band1 1k
rb2 bit2 band2 1k

vvt tune 0 {vt}
rvt tune vtune 1k
cvt vtune 0 10p

.options method=gear reltol=1e-4
