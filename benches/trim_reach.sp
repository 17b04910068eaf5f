* Rowtick trim reach: cell current at the trim's end codes and the array's charge per code
.param code=0
* The bias lost its operating point at ss_cold in one mismatch sample, as it
* does without a shunt in the channel's decks, so every node gets 1 TOhm.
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

* cell switched on into a top plate held at mid-ramp
xbias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda 0 bias
xamp vref_s ns vcg vbn iref vdda 0 boost_amp
xcell vg_src vcg von charge chargeb top ns vdda 0 charge_cell
cwn ns 0 20f
cwg vcg 0 20f
cstop vbn_stop 0 50f
vchg charge 0 {vdd}
vchgb chargeb 0 0
vtop top 0 1.4

* array with its top plate held at vcm, every bottom plate stepped from vrefn
* to vrefp; the charge through vdac is the full scale of 1023 codes. The reset
* is held until 2 ns, which gives the lsb node its dc level.
vrefp vrefp 0 2.29
vrefn vrefn 0 0.45
vrst rst_s 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rrst rst_s top_rst 50
vdac atop 0 1.224
xdac atop alsb b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 top_rst vrefp vrefn vdda 0 cdac
cwl alsb 0 8f
vbits bits 0 pwl(0 0 5n 0 5.5n {vdd})
rb9 bits b9 1k
rb8 bits b8 1k
rb7 bits b7 1k
rb6 bits b6 1k
rb5 bits b5 1k
rb4 bits b4 1k
rb3 bits b3 1k
rb2 bits b2 1k
rb1 bits b1 1k
rb0 bits b0 1k

.control
save i(vtop) i(vdac) v(vdda)
op
let current_low_ua = i(vtop)*1e6
echo "current_low_ua = $&current_low_ua"
* Codes 16 and 31 are set with alter on the trim sources, because a reset
* would parse the whole deck again.
let high = v(vdda)
set high = "$&high"
alter vt4 dc = $high
op
let current_mid_ua = i(vtop)*1e6
echo "current_mid_ua = $&current_mid_ua"
alter vt3 dc = $high
alter vt2 dc = $high
alter vt1 dc = $high
alter vt0 dc = $high
* The transient's own operating point at code 31 gives the high current, so
* that operating point is solved once, not twice.
tran 0.05n 30n
let current_high_ua = i(vtop)[0]*1e6
echo "current_high_ua = $&current_high_ua"
meas tran full_scale_charge integ i(vdac) from=4n to=30n
let full_scale_fc = full_scale_charge*1e15
echo "full_scale_fc = $&full_scale_fc"
quit
.endc
.end
