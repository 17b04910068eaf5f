* Rowtick boost loop gain, switch on and switch off
* A 1 TOhm shunt on every node lets the switch-off operating point converge
* with the extracted amplifier at tt, where gmin and source stepping fail.
.option rshunt=1e12
* blocks that stay schematic when this bench judges a drawn one
.include $ROOT/analog/bias.spice
.include $ROOT/analog/charge_cell.spice
.param code=31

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

vchg charge 0 {vdd}
vchgb chargeb 0 0

* The switch is turned off with alter on its drive sources, because a reset
* would parse the whole deck again.
.control
save v(ns) v(ns_amp)
ac dec 40 1k 10g
let tre = real(-v(ns)/v(ns_amp))
let tim = imag(-v(ns)/v(ns_amp))
wrdata boost_on.txt tre tim
let high = @vchg[dc]
set high = "$&high"
alter vchg dc = 0
alter vchgb dc = $high
ac dec 40 1k 10g
let tre = real(-v(ns)/v(ns_amp))
let tim = imag(-v(ns)/v(ns_amp))
wrdata boost_off.txt tre tim
.endc
.end
