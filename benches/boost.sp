* Rowtick boost loop gain, switch on and switch off
* A 1 TOhm shunt on every node lets the switch-off operating point converge
* with the extracted amplifier at tt, where gmin and source stepping fail.
.option rshunt=1e12
* blocks that stay schematic when this bench judges a drawn one
.include $ROOT/analog/bias.spice
.include $ROOT/analog/charge_cell.spice
.param code=31 switch_on=1

vdda vdda 0 {vdd}
iiref 0 iref 10u
riref iref 0 20meg
ven en 0 {vdd}
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}

xbias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda 0 bias
xamp vref_s ns_amp vcg vbn iref vdda 0 boost_amp
xcell vg_src vcg von charge chargeb top ns vdda 0 charge_cell

* loop broken at the amplifier input: ns is stiff, the gate is not
vinj ns_amp ns dc 0 ac 1

* mid-ramp top plate
vtop top 0 1.4
cwn ns 0 20f
cwg vcg 0 20f
cstop vbn_stop 0 50f

vchg charge 0 {vdd*switch_on}
vchgb chargeb 0 {vdd*(1-switch_on)}

.control
ac dec 40 1k 10g
let tre = real(-v(ns)/v(ns_amp))
let tim = imag(-v(ns)/v(ns_amp))
wrdata boost_on.txt tre tim
alterparam switch_on=0
reset
ac dec 40 1k 10g
let tre = real(-v(ns)/v(ns_amp))
let tim = imag(-v(ns)/v(ns_amp))
wrdata boost_off.txt tre tim
.endc
.end
