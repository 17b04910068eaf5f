* Rowtick time noise estimate from .noise: cell with its bias, reset kT/C, comparator
.param code=16
.option itl1=500

vdda vdda 0 {vdd}
iiref 0 iref dc 10u ac 1
riref iref 0 20meg
ven en 0 {vdd}
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}

* cell current into a held mid-ramp top plate, sensed as a voltage
xbias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda 0 bias
xamp vref_s ns vcg vbn iref vdda 0 boost_amp
xcell vg_src vcg von charge chargeb top ns vdda 0 charge_cell
cwn ns 0 20f
cwg vcg 0 20f
cstop vbn_stop 0 50f
vchg charge 0 {vdd}
vchgb chargeb 0 0
vtop top 0 1.4
hsense isense 0 vtop 1

* array in reset, for the sampled kT/C of the top plate
vrefp vrefp 0 2.29
vrefn vrefn 0 dc 0.45 ac 1
vrst top_rst 0 {vdd}
xdac atop alsb vdda 0 0 0 0 0 0 0 0 0 top_rst vrefp vrefn vdda 0 cdac
cwt atop 0 50f
cwl alsb 0 8f

.control
op
let cell_ua = i(vtop)*1e6
echo "cell_current_ua = $&cell_ua"
noise v(isense) iiref dec 20 1k 10g
setplot noise1
wrdata noise_cell.txt onoise_spectrum
noise v(atop) vrefn dec 20 1k 100g
setplot noise4
let ktc_uv = sqrt(onoise_total)*1e6
echo "reset_ktc_uv = $&ktc_uv"
.endc
.end
