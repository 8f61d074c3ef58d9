Oravo core tank capacitance at 2.4 GHz by band code and vtune

* The core sits at its bias point with a bench tail current, and a 1 H coil
* across tp and tn holds the symmetric DC point while it is open at 2.4 GHz.
* A differential AC current into tp and out of tn gives Y = 1/v(tp,tn), so
* C = Im(Y)/w and G = Re(Y), where G also holds the pairs' negative conductance.

.param itail = 2.2m
.csparam supply = {vdd}

* supply and bias
vsup vdd 0 {vdd}
itail vdd ptail {itail}
vvbp vbpsrc 0 0.3
rvbp vbpsrc vbp 1k

* vtune comes straight from the source, not through the usual 1 kohm. The
* kit's svaricap well diode (dsubw) has a NaN junction capacitance above about
* 0.25 V of reverse bias at 110 C, and a driven node keeps the NaN out of the
* solve. vtune carries no differential signal, so C is unchanged.
vvt vtune 0 {vtune_mid}

* band bits through 1 kohm
vb0 bit0 0 0
vb1 bit1 0 0
vb2 bit2 0 0
rb0 bit0 band0 1k
rb1 bit1 band1 1k
rb2 bit2 band2 1k

xcore tp tn vtune band0 band1 band2 ptail vbp vdd 0 core
lhold tp tn 1
iport tn tp dc 0 ac 1

* Without the nodeset the operating point can fail over to a transient one
* that latches the pair (tp near 0, tn near ptail). op_asym_mv shows it.
.nodeset v(tp)=0.55 v(tn)=0.55 v(ptail)=0.95

* Replicas of one varactor unit and one bank unit, on and off, at the core's
* own operating point. The common mode and ptail levels are copied from the
* core, and both are free of the differential signal, so the replicas see
* exactly the DC bias of the core's units without loading its tank.
* bankunit must keep the sizes of the core's bank unit. cbank_replica_err_pct
* compares its on minus off with the core's own LSB and shows any drift.
.subckt bankunit p n gate bias vss
xca p a cap_cmim w=14u l=14u m=1
xcb n b cap_cmim w=14u l=14u m=1
xms a gate b vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
xra a bias vss rppd w=0.5u l=30u m=1 b=0
xrb b bias vss rppd w=0.5u l=30u m=1 b=0
.ends

bcm cm 0 v = (v(tp) + v(tn))/2
ewell wellrep 0 vtune 0 1
etail tailrep 0 ptail 0 1

lvarp varp cm 1
lvarn varn cm 1
ivar varn varp dc 0 ac 1
xvar varn wellrep varp 0 sg13_hv_svaricap w=3.74u l=0.8u Nx=10

lonp onp cm 1
lonn onn cm 1
ion onn onp dc 0 ac 1
xon onp onn vdd 0 0 bankunit

loffp offp cm 1
loffn offn cm 1
ioff offn offp dc 0 ac 1
xoff offp offn 0 tailrep 0 bankunit

.options method=gear reltol=1e-4
.save v(tp) v(tn) v(ptail) v(varp) v(varn) v(onp) v(onn) v(offp) v(offn)

.control
set num_threads=1
let f = 2.4e9
let w = 2*pi*f
let units = 10
let vhigh = supply

* One AC point for each vtune and band code. Rows 0 to 7 of each table are
* vtune 0.2 V, 8 to 15 are 0.6 V and 16 to 23 are 1.0 V.
let bcore = vector(24)
let gcore = vector(24)
let cvar = vector(3)
let yunit = vector(4)
let asym = vector(24)
let k = 0
let j = 0
foreach tag v0p2 v0p6 v1p0
  let vt = 0.2 + 0.4*j
  alter vvt dc = $&vt
  foreach code 0 1 2 3 4 5 6 7
    let b0 = vhigh*($code % 2)
    let b1 = vhigh*(floor($code/2) % 2)
    let b2 = vhigh*floor($code/4)
    alter vb0 dc = $&b0
    alter vb1 dc = $&b1
    alter vb2 dc = $&b2
    op
    let asym[k] = abs(v(tp) - v(tn))
    destroy

    ac lin 1 $&f $&f
    let y = 1/(v(tp) - v(tn))
    let bcore[k] = imag(y)
    let gcore[k] = real(y)
    let c = imag(y)/w*1e12
    echo "cdiff_b{$code}_{$tag}_pf = $&c"

    if $code = 0
      let cvar[j] = imag(1/(v(varp) - v(varn)))/w
      let cunit = cvar[j]*1e15
      let carray = units*cvar[j]*1e12
      echo "cvar_ss_{$tag}_ff = $&cunit"
      echo "carray_ss_{$tag}_pf = $&carray"
      if j = 1
        let yon = 1/(v(onp) - v(onn))
        let yoff = 1/(v(offp) - v(offn))
        let yunit[0] = real(yon)
        let yunit[1] = imag(yon)
        let yunit[2] = real(yoff)
        let yunit[3] = imag(yoff)
      end
    end
    destroy
    let k = k + 1
  end
  let j = j + 1
end

let asym_mv = vecmax(asym)*1e3
echo "op_asym_mv = $&asym_mv"

* Bank per unit from the core's band codes at vtune 0.6 V. Bit k adds 2^k
* units, so each difference is divided by its unit count.
let lsb1 = (bcore[9] - bcore[8])/w*1e15
let lsb2 = (bcore[10] - bcore[8])/(2*w)*1e15
let lsb4 = (bcore[12] - bcore[8])/(4*w)*1e15
let lsb7 = (bcore[15] - bcore[8])/(7*w)*1e15
let bank7 = (bcore[15] - bcore[8])/w*1e12
echo "cbank_lsb_bit0_ff = $&lsb1"
echo "cbank_lsb_bit1_ff = $&lsb2"
echo "cbank_lsb_bit2_ff = $&lsb4"
echo "cbank_lsb_ff = $&lsb7"
echo "cbank_7lsb_pf = $&bank7"

* One unit on and off from the replicas
let con = yunit[1]/w*1e15
let coff = yunit[3]/w*1e15
let cdelta = con - coff
let qon = yunit[1]/yunit[0]
let qoff = yunit[3]/yunit[2]
let rser = yunit[0]/(yunit[0]^2 + yunit[1]^2)
echo "cbank_on_unit_ff = $&con"
echo "cbank_off_unit_ff = $&coff"
echo "cbank_delta_unit_ff = $&cdelta"
let replica_err = 100*(cdelta/lsb7 - 1)
echo "cbank_replica_err_pct = $&replica_err"
echo "q_bank_on_unit = $&qon"
echo "q_bank_off_unit = $&qoff"
echo "rser_bank_on_unit_ohm = $&rser"

* Parallel loss across the tank from the seven units, all off (band 0) and
* all on (band 7)
let rp_off7 = 1e-3/(7*yunit[2])
let rp_on7 = 1e-3/(7*yunit[0])
echo "rp_bank_off7_kohm = $&rp_off7"
echo "rp_bank_on7_kohm = $&rp_on7"

* Pairs, coupling capacitors and the fixed CT pair: band 0 less the varactor
* array and seven units off, at each vtune
let j = 0
foreach tag v0p2 v0p6 v1p0
  let cpairs = (bcore[8*j]/w - units*cvar[j] - 7*coff*1e-15)*1e12
  echo "cpairs_{$tag}_pf = $&cpairs"
  let j = j + 1
end

let coff7 = 7*coff*1e-3
echo "cbank_off7_pf = $&coff7"

* operating point, band 0 at vtune 0.6 V
alter vvt dc = 0.6
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
op
let vcm_v = (v(tp) + v(tn))/2
let ptail_v = v(ptail)
echo "vcm_v = $&vcm_v"
echo "ptail_v = $&ptail_v"
.endc

.end
