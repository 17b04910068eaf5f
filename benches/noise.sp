* Rowtick time noise from .noise: cell with its bias, reset kT/C and comparator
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

* array in reset: its top-plate capacitance sets the reset's kT/C and refers
* the comparator's noise to charge
vrefp vrefp 0 2.29
vrefn vrefn 0 dc 0.45 ac 1
vrst top_rst 0 {vdd}
xdac atop alsb vdda 0 0 0 0 0 0 0 0 0 top_rst vrefp vrefn vdda 0 cdac
cwt atop 0 50f
cwl alsb 0 8f
iprobe 0 atop dc 0 ac 1

* comparator held at the start of its integration: strobe high, inputs at
* vcm, latch outputs still at vdda
vcmp_clk cmp_clk 0 {vdd}
vcm vcm 0 1.224
vcmp cmp_inp vcm dc 0 ac 1
xcmp cmp_inp vcm cmp_clk cmp_clk cmp_out vdda 0 comparator
vlatch_p xcmp.dp 0 {vdd}
vlatch_n xcmp.dn 0 {vdd}
ccmp_out cmp_out 0 10f
* Its output latch holds either state while dp and dn are high.
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

* poly resistor alone, to show that the kit's rppd makes noise
xrcheck rcheck 0 0 rppd w=0.5u l=30u
ircheck 0 rcheck dc 0 ac 1

.control
op
let cell_ua = i(vtop)*1e6
echo "cell_current_ua = $&cell_ua"
noise v(isense) iiref dec 20 1k 10g
setplot previous
wrdata noise_cell.txt onoise_spectrum
ac lin 1 10meg 10meg
let top_pf = imag(1/v(atop))/(2*pi*10e6)*1e12
echo "top_capacitance_pf = $&top_pf"
noise v(xcmp.xp,xcmp.xn) vcmp dec 20 1k 1g
setplot previous
wrdata noise_comparator.txt inoise_spectrum

noise v(rcheck) ircheck dec 1 100k 1meg
setplot previous
wrdata noise_rppd.txt onoise_spectrum inoise_spectrum
quit
.endc
.end
