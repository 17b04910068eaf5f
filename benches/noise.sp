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

* comparator preamplifier with the clock low and its outputs free, loaded by
* its latch in reset
vcm vcm 0 1.224
vpre_in pre_inp vcm dc 0 ac 1
veqb pre_eqb 0 {vdd}
xpre pre_inp vcm pre_eqb pre_op pre_om vdda 0 comparator_preamp
vpre_strobe pre_strobe 0 0
xpre_load pre_op pre_om pre_strobe pre_out vdda 0 comparator_latch
cpre_out pre_out 0 10f

* comparator latch held at the start of its integration: strobe high, inputs
* at the preamplifier's output level, latch outputs still at vdda
vlat_level lat_level 0 {vdd-1.3}
vlat_in lat_op lat_level dc 0 ac 1
vlat_strobe lat_strobe 0 {vdd}
xlat lat_op lat_level lat_strobe lat_out vdda 0 comparator_latch
vlatch_p xlat.dp 0 {vdd}
vlatch_n xlat.dn 0 {vdd}
clat_out lat_out 0 10f
* Its output latch holds either state while dp and dn are high.
.nodeset v(xlat.q)=0 v(xlat.qb)={vdd}

* comparator between searches, for its hold capacitance, which keeps the
* kT/C of vcm's sample; the closed hold switch adds only a conductance
xhold hold_inp vcm 0 0 hold_out vdda 0 comparator
vhold_inp hold_inp 0 1.224
ihold 0 xhold.hold dc 0 ac 1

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
let hold_pf = imag(1/v(xhold.hold))/(2*pi*10e6)*1e12
echo "hold_capacitance_pf = $&hold_pf"
* the latch's inputs at the preamplifier's own output level
op
let pre_level = v(pre_op)
echo "preamp_output_v = $&pre_level"
alter vlat_level dc = $&pre_level
noise v(pre_op,pre_om) vpre_in dec 20 1k 10g
setplot previous
wrdata noise_preamp.txt onoise_spectrum inoise_spectrum
noise v(xlat.xp,xlat.xn) vlat_in dec 20 1k 1g
setplot previous
wrdata noise_comparator.txt inoise_spectrum

noise v(rcheck) ircheck dec 1 100k 1meg
setplot previous
wrdata noise_rppd.txt onoise_spectrum inoise_spectrum
quit
.endc
.end
