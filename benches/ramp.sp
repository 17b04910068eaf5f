* Rowtick ramp: cell, bias and boost amplifier charging the array at trim code 31, comparator on the plate
.option method=gear reltol=1e-4
* blocks that stay schematic when this bench judges a drawn one
.include $ROOT/analog/bias.spice
.include $ROOT/analog/boost_amp.spice
.include $ROOT/analog/cdac.spice
.include $ROOT/analog/comparator.spice
.param code=31

vdda vdda 0 {vdd}
vrp vrefp_s 0 2.29
rrp vrefp_s vrefp 10
crp vrefp 0 100p
vrn vrefn_s 0 0.45
rrn vrefn_s vrefn 10
crn vrefn 0 100p
iiref 0 iref 10u
riref iref 0 20meg
ven en 0 {vdd}
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}

xbias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda 0 bias
xamp vref_s ns vcg vbn iref vdda 0 boost_amp
xcell vg_src vcg von charge chargeb top ns vdda 0 charge_cell
xdac top lsb vdda 0 0 0 0 0 0 0 0 0 top_rst vrefp vrefn vdda 0 cdac

* the comparator on the plate as in a window, clock low and not enabled
vcm vcm_s 0 1.224
rcm vcm_s vcm 1k
ccm vcm 0 10p
vclk clk_s 0 0
rclk clk_s clk 50
ven_cmp cmp_en 0 0
xcmp top vcm clk cmp_en comp vdda 0 comparator
ccomp comp 0 10f

* stop-path loads and wiring estimates
cwt top 0 50f
cwl lsb 0 8f
cwn ns 0 20f
cwg vcg 0 20f
cstop vbn_stop 0 50f

* window drive through 50 Ohm, 200 ps edges
vchg chg_s 0 pulse(0 {vdd} 30n 0.2n 0.2n 40n 1u)
rchg chg_s charge 50
vchgb chgb_s 0 pulse({vdd} 0 30n 0.2n 0.2n 40n 1u)
rchgb chgb_s chargeb 50
vrst rst_s 0 pwl(0 {vdd} 29n {vdd} 29.2n 0)
rrst rst_s top_rst 50

.tran 0.1n 75n
.meas tran ramp_end_v max v(top)
.control
save v(top) v(xcell.nx)
run
wrdata ramp_out.txt v(top) v(xcell.nx)
quit
.endc
.end
