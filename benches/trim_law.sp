* Rowtick trim law: cell current into a held mid-ramp top plate at every trim code
.param code=0
* The bias lost its operating point without a shunt in the trim reach deck,
* so every node gets 1 TOhm here as well.
.option rshunt=1e12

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
xamp vref_s ns vcg vbn iref vdda 0 boost_amp
xcell vg_src vcg von charge chargeb top ns vdda 0 charge_cell
cwn ns 0 20f
cwg vcg 0 20f
cstop vbn_stop 0 50f
vchg charge 0 {vdd}
vchgb chargeb 0 0
vtop top 0 1.4

* The trim sources are set with alter, because a reset would parse the
* whole deck again at every code.
.control
save i(vtop)
let high = @vdda[dc]
let code = 0
while code < 32
  let level = high * (floor(code/16) - 2*floor(code/32))
  alter vt4 dc = $&level
  let level = high * (floor(code/8) - 2*floor(code/16))
  alter vt3 dc = $&level
  let level = high * (floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&level
  let level = high * (floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&level
  let level = high * (code - 2*floor(code/2))
  alter vt0 dc = $&level
  op
  let current = i(vtop)*1e6
  echo "current_code{$&code}_ua = $&current"
  setplot const
  destroy all
  let code = code + 1
end
quit
.endc
.end
