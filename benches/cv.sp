Oravo varactor C-V, one core unit, small and large signal

* One sg13_hv_svaricap unit as placed in the core (gates on tp and tn, well on
* vtune), driven differentially around the tank common mode through 1 ohm a side.
* The array is 10 such units, so its figures are 10 times the unit's.

.param fosc = 2.4e9
.param vcm = 0.5
.param vside = 0.35

* bench drive
vcm cm 0 {vcm}
vsp sp cm dc 0 ac 0.5 sin(0 {vside} {fosc})
vsn sn cm dc 0 ac 0.5 180 sin(0 {-vside} {fosc})
rsp sp tp 1
rsn sn tn 1
vwell well 0 {vtune_mid}

* The substrate pin is tied to the well. The kit's well diode (dsubw) has a
* NaN junction capacitance above about 0.25 V of reverse bias at 110 C and
* stops the transient, and with the well held by vwell it carries no gate
* current in either connection.
xvar tn well tp well sg13_hv_svaricap w=3.74u l=0.8u Nx=10

.options method=gear reltol=1e-4
.save v(tp) v(tn) i(vsp) i(vsn)

.control
set num_threads=1
let f = 2.4e9
let w = 2*pi*f
let period = 1/f
let tstep = period/200
let tstart = 3*period
let tstop = 7*period
let units = 10

* Runs 0 to 4 are the C-V at the nominal drive. Runs 5 to 12 take the ends of
* vtune at the edges of the operating window: common mode 0.45 and 0.6 V,
* then differential amplitude 0.65 and 0.85 V peak.
compose cmlist values 0.5 0.5 0.5 0.5 0.5 0.45 0.45 0.6 0.6 0.5 0.5 0.5 0.5
compose sidelist values 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.35 0.325 0.325 0.425 0.425
compose tunelist values 0.2 0.4 0.6 0.8 1.0 0.2 1.0 0.2 1.0 0.2 1.0 0.2 1.0
let runs = length(tunelist)
let css = vector(5)
let cls = vector(runs)

* small signal
let k = 0
while k < 5
  let vt = tunelist[k]
  alter vwell dc = $&vt
  ac lin 1 $&f $&f
  let y = (i(vsn) - i(vsp))/(2*(v(tp) - v(tn)))
  let css[k] = imag(y)/w
  destroy
  let k = k + 1
end

* Large signal. The fundamental is taken over four whole cycles of the settled
* drive, with the differential current (i into tp - i into tn)/2 and
* C = Im(I1/V1)/w.
let k = 0
while k < runs
  let vt = tunelist[k]
  let cmk = cmlist[k]
  let sidek = sidelist[k]
  let negk = -sidek
  alter vwell dc = $&vt
  alter vcm dc = $&cmk
  alter vsp sin = [ 0 $&sidek $&f ]
  alter vsn sin = [ 0 $&negk $&f ]
  tran $&tstep $&tstop $&tstart $&tstep
  linearize
  let last = length(time) - 2
  let phase = w*time[0,$&last]
  let vd = v(tp)[0,$&last] - v(tn)[0,$&last]
  let id = (i(vsn)[0,$&last] - i(vsp)[0,$&last])/2
  let va = mean(vd*cos(phase))
  let vb = mean(vd*sin(phase))
  let ia = mean(id*cos(phase))
  let ib = mean(id*sin(phase))
  let cls[k] = (ia*vb - ib*va)/(w*(va^2 + vb^2))
  destroy
  destroy
  let k = k + 1
end

* C-V per unit and for the array
let k = 0
foreach tag v0p2 v0p4 v0p6 v0p8 v1p0
  let unit_ss = css[k]*1e15
  let unit_ls = cls[k]*1e15
  let array_ss = units*css[k]*1e12
  let array_ls = units*cls[k]*1e12
  echo "cvar_ss_{$tag}_ff = $&unit_ss"
  echo "cvar_ls_{$tag}_ff = $&unit_ls"
  echo "carray_ss_{$tag}_pf = $&array_ss"
  echo "carray_ls_{$tag}_pf = $&array_ls"
  let k = k + 1
end

* span over vtune
let ratio_ss = css[0]/css[4]
let ratio_ls = cls[0]/cls[4]
let span_ss = units*(css[0] - css[4])*1e12
let span_ls = units*(cls[0] - cls[4])*1e12
echo "cv_ratio_ss = $&ratio_ss"
echo "cv_ratio_ls = $&ratio_ls"
echo "carray_span_ss_pf = $&span_ss"
echo "carray_span_ls_pf = $&span_ls"

let k = 5
foreach tag cm0p45 cm0p6 amp0p65 amp0p85
  let ratio = cls[k]/cls[k+1]
  echo "cv_ratio_ls_{$tag} = $&ratio"
  let k = k + 2
end
.endc

.end
