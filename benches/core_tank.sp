Oravo core tank amplitude, loaded by the coil, straps and buffers, tail fed by the bias block
.param supply={vdd} vt={vtune_mid}
.include benches/fixture.spice

* bias block and buffers as schematics: the row judges the drawn core alone
.include build/xschem/bias.spice
.include build/xschem/buffer.spice

.save v(xdut.tp) v(xdut.tn)
.tran 4p 275n 0 4p
.control
set wr_singlescale
set wr_vecnames
run
wrdata core_tank.dat v(xdut.tp) v(xdut.tn)
.endc
.end
