Oravo bias cell testbench

.param pt_nom = 0.9
.param pt_top = 0.97

* en and band bits through 1 kohm with 1 ns edges
.subckt stimulus en band0 band1 band2 vhigh=1.2
ven ens 0 pwl(0 0 200n 0 201n {vhigh})
ren ens en 1k
vb0 b0s 0 pwl(0 0 1.2u 0 1.201u {vhigh})
rb0 b0s band0 1k
vb1 b1s 0 pwl(0 0 1.2u 0 1.201u {vhigh})
rb1 b1s band1 1k
vb2 b2s 0 pwl(0 0 2.0u 0 2.001u {vhigh})
rb2 b2s band2 1k
.ends

* bench bias current with its source impedance
.subckt sink ibias
vsense ibias inode 0
isource inode 0 {ibias}
rshunt ibias 0 1meg
cshunt ibias 0 1p
.ends

* core stand-in: a stiff level through 1 ohm
.subckt load ptail vlevel=0.9
rseries ptail level 1
vlevel level 0 {vlevel}
.ends

* Four copies, each with its own supply, bias and load. xl and xh give the
* pushing figures at a fixed ptail, and xw sits at the top of the ptail window.

* corner supply
vdda vdda 0 {vdd}
xsa ibias_a sink
xda en_a b0_a b1_a b2_a stimulus vhigh={vdd}
xa ibias_a en_a b0_a b1_a b2_a ptail_a vbp_a vdda 0 bias
xla ptail_a load vlevel={pt_nom}

* supply extremes
vddl vddl 0 {vdd_min}
xsl ibias_l sink
xdl en_l b0_l b1_l b2_l stimulus vhigh={vdd_min}
xl ibias_l en_l b0_l b1_l b2_l ptail_l vbp_l vddl 0 bias
xll ptail_l load vlevel={pt_nom}

vddh vddh 0 {vdd_max}
xsh ibias_h sink
xdh en_h b0_h b1_h b2_h stimulus vhigh={vdd_max}
xh ibias_h en_h b0_h b1_h b2_h ptail_h vbp_h vddh 0 bias
xlh ptail_h load vlevel={pt_nom}

* highest ptail
vddw vddw 0 {vdd}
xsw ibias_w sink
xdw en_w b0_w b1_w b2_w stimulus vhigh={vdd}
xw ibias_w en_w b0_w b1_w b2_w ptail_w vbp_w vddw 0 bias
xlw ptail_w load vlevel={pt_top}

.save v(vdda) v(en_a) v(xa.tdrain) v(ptail_a) v(vbp_a) v(vbp_l) v(vbp_h)
.save i(v.xsa.vsense) i(v.xla.vlevel) i(v.xll.vlevel) i(v.xlh.vlevel) i(v.xlw.vlevel)
.save v(vddw) v(xw.tdrain) v(xa.seg2)
.save @n.xa.xmt0.nsg13_lv_pmos[vdss] @n.xw.xmt0.nsg13_lv_pmos[vdss]

.control
set num_threads=1
tran 0.5n 2.8u

* Band windows: code 0 from en at 200 ns, code 3 from 1.2 us, code 7 from 2.0 us.
* Each value is the mean of the last 200 ns of its window.
meas tran ib avg i(v.xsa.vsense) from=1.0u to=1.2u
meas tran vsup avg v(vdda) from=1.0u to=1.2u
let vsd_a = v(vdda) - v(xa.tdrain)
let drop_a = v(xa.tdrain) - v(ptail_a)
let bdrop_a = v(xa.seg2) - v(xa.tdrain)
let vsd_w = v(vddw) - v(xw.tdrain)
let vdss_a = @n.xa.xmt0.nsg13_lv_pmos[vdss]
let vdss_w = @n.xw.xmt0.nsg13_lv_pmos[vdss]

meas tran i0 avg i(v.xla.vlevel) from=1.0u to=1.2u
meas tran i3 avg i(v.xla.vlevel) from=1.8u to=2.0u
meas tran i7 avg i(v.xla.vlevel) from=2.6u to=2.8u
meas tran i0l avg i(v.xll.vlevel) from=1.0u to=1.2u
meas tran i7l avg i(v.xll.vlevel) from=2.6u to=2.8u
meas tran i0h avg i(v.xlh.vlevel) from=1.0u to=1.2u
meas tran i7h avg i(v.xlh.vlevel) from=2.6u to=2.8u
meas tran i7w avg i(v.xlw.vlevel) from=2.6u to=2.8u

meas tran vsd0 avg vsd_a from=1.0u to=1.2u
meas tran vsd7 avg vsd_a from=2.6u to=2.8u
meas tran sat0 avg vdss_a from=1.0u to=1.2u
meas tran sat7 avg vdss_a from=2.6u to=2.8u
meas tran vsd7w avg vsd_w from=2.6u to=2.8u
meas tran sat7w avg vdss_w from=2.6u to=2.8u
meas tran drop7 avg drop_a from=2.6u to=2.8u
meas tran bdrop7 avg bdrop_a from=2.6u to=2.8u
meas tran vbp avg v(vbp_a) from=2.6u to=2.8u
meas tran vbpl avg v(vbp_l) from=2.6u to=2.8u
meas tran vbph avg v(vbp_h) from=2.6u to=2.8u

* Settling after en: last time the band 0 current leaves 10% and 1% of its final value
let half = vsup/2
meas tran ten when v(en_a)=$&half rise=1
let err_a = abs(i(v.xla.vlevel) - i0)/i0
meas tran t10 when err_a=0.1 fall=last from=200n to=1.2u
meas tran t1 when err_a=0.01 fall=last from=200n to=1.2u

let itail_b0_ma = i0*1e3
let itail_b3_ma = i3*1e3
let itail_b7_ma = i7*1e3
let ratio_b0 = i0/ib
let ratio_b3 = i3/ib
let ratio_b7 = i7/ib
let vsd_b0_v = vsd0
let vsd_b7_v = vsd7
let vdsat_b0_v = sat0
let vdsat_b7_v = sat7
let margin_b0_v = vsd0 - sat0
let margin_b7_v = vsd7 - sat7
let itail_top_b7_ma = i7w*1e3
let vsd_top_b7_v = vsd7w
let margin_top_b7_v = vsd7w - sat7w
let en_drop_b7_mv = drop7*1e3
let band2_drop_b7_mv = bdrop7*1e3
let vbp_v = vbp
let vbp_push_mv = (vbph - vbpl)*1e3
let itail_b0_vmin_ma = i0l*1e3
let itail_b0_vmax_ma = i0h*1e3
let itail_b7_vmin_ma = i7l*1e3
let itail_b7_vmax_ma = i7h*1e3
let push_b0_pct = 100*(i0h - i0l)/i0
let push_b7_pct = 100*(i7h - i7l)/i7
let settle_10_ns = (t10 - ten)*1e9
let settle_1_ns = (t1 - ten)*1e9

echo "itail_b0_ma = $&itail_b0_ma"
echo "itail_b3_ma = $&itail_b3_ma"
echo "itail_b7_ma = $&itail_b7_ma"
echo "ratio_b0 = $&ratio_b0"
echo "ratio_b3 = $&ratio_b3"
echo "ratio_b7 = $&ratio_b7"
echo "vsd_b0_v = $&vsd_b0_v"
echo "vsd_b7_v = $&vsd_b7_v"
echo "vdsat_b0_v = $&vdsat_b0_v"
echo "vdsat_b7_v = $&vdsat_b7_v"
echo "margin_b0_v = $&margin_b0_v"
echo "margin_b7_v = $&margin_b7_v"
echo "itail_top_b7_ma = $&itail_top_b7_ma"
echo "vsd_top_b7_v = $&vsd_top_b7_v"
echo "margin_top_b7_v = $&margin_top_b7_v"
echo "en_drop_b7_mv = $&en_drop_b7_mv"
echo "band2_drop_b7_mv = $&band2_drop_b7_mv"
echo "vbp_v = $&vbp_v"
echo "vbp_push_mv = $&vbp_push_mv"
echo "itail_b0_vmin_ma = $&itail_b0_vmin_ma"
echo "itail_b0_vmax_ma = $&itail_b0_vmax_ma"
echo "itail_b7_vmin_ma = $&itail_b7_vmin_ma"
echo "itail_b7_vmax_ma = $&itail_b7_vmax_ma"
echo "push_b0_pct = $&push_b0_pct"
echo "push_b7_pct = $&push_b7_pct"
echo "settle_10_ns = $&settle_10_ns"
echo "settle_1_ns = $&settle_1_ns"
.endc

.end
