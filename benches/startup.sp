* Rowtick start-up: enable raised with every node discharged
.option method=gear reltol=1e-4
.param code=16

vdda vdda 0 {vdd}
iiref 0 iref 10u
riref iref 0 20meg
ven en_s 0 pwl(0 0 10n 0 10.2n {vdd})
ren en_s en 50
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}

xbias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda 0 bias
xamp vref_s ns vcg vbn iref vdda 0 boost_amp
xcell vg_src vcg von charge chargeb top ns vdda 0 charge_cell
cwn ns 0 20f
cwg vcg 0 20f
cstop vbn_stop 0 50f

* switch on into a held mid-ramp top plate, so the cell current is measured where it is used
vchg charge 0 {vdd}
vchgb chargeb 0 0
vtop top 0 1.4

.tran 1n 4u uic
.meas tran pin_v find v(iref) at=3.99u
.control
save i(vtop) v(iref)
run
wrdata startup_out.txt i(vtop)
quit
.endc
.end
