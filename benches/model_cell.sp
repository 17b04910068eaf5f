* Rowtick model: cell current into a held top plate at trim codes 0, 16 and 31, and along a ramp
* The bias loses its operating point at ss_cold without a shunt, as in the trim reach deck.
.option rshunt=1e12 method=gear reltol=1e-4
.param code=0 on=1

vdda vdda 0 {vdd}
iiref 0 iref 10u
riref iref 0 20meg
ven en 0 {vdd}
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}

* cell into the plate source, switched on, or off with on=0
xbias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda 0 bias
xamp vref_s ns vcg vbn iref vdda 0 boost_amp
xcell vg_src vcg von charge chargeb top ns vdda 0 charge_cell
cwn ns 0 20f
cwg vcg 0 20f
cstop vbn_stop 0 50f
vchg charge 0 {vdd*on}
vchgb chargeb 0 {vdd*(1-on)}

* The ramp runs at 50 mV/ns, the slope of a window at code 16. Switched on,
* the current it loses against the held plate goes into the switch's
* gate-drain overlap. Switched off, the cell's drain is a capacitance on the
* plate through the search, and the ramp measures it.
vtop top 0 pwl(0 0.35 10n 0.35 52n 2.45 60n 2.45)

.control
foreach trim 0 16 31
  alterparam code = $trim
  reset
  dc vtop 0.35 2.45 0.025
  wrdata cell_dc_$trim i(vtop)
  destroy all
end
alterparam code = 16
reset
tran 0.2n 56n
wrdata cell_ramp i(vtop) v(top)
destroy all
alterparam on = 0
reset
tran 0.2n 56n
wrdata cell_off i(vtop) v(top)
quit
.endc
.end
