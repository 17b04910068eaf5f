* Rowtick time noise estimate from .noise: cell with its bias, reset kT/C, comparator, window
.param code=16
* The window's latch nodes float while it is held in reset, which loses the
* operating point at ss_cold. A 1 TOhm shunt on every node finds it, and its
* noise current is four decades under the cell's.
.option itl1=500 rshunt=1e12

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

* poly resistor alone, to show that the kit's rppd makes noise
xrcheck rcheck 0 0 rppd w=0.5u l=30u
ircheck 0 rcheck dc 0 ac 1

* comparator in one strobe, for its integration time
vtclk tclk_s 0 pulse(0 {vdd} 40n 0.2n 0.2n 15.425n 31.25n)
rtclk tclk_s tclk 50
vtinp tinp vcm 0.2m
xcmp_t tinp vcm tclk vdda tout vdda 0 comparator
ctout tout 0 10f

* window in measure mode, opened by the event at 20 ns and closed by the
* clock at 30 ns, for the slope at every crossing of its edges
vwclk wclk_s 0 pulse(0 {vdd} 30n 0.2n 0.2n 15.425n 31.25n)
rwclk wclk_s wclk 50
vwev wev_s 0 pwl(0 0 20n 0 20.2n {vdd})
rwev wev_s wevent 50
vwarm warm_s 0 {vdd}
rwarm warm_s warm 1k
vwsel wsel 0 0
vwstop wstop_s 0 {vdd}
rwstop wstop_s wstop_en 1k
vwrst wrst_s 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
rwrst wrst_s wrst 1k
xwin wclk wevent warm wsel wstop_en wrst vbn_stop wcharge wchargeb wopened wclosed wtop_rst vdda 0 window
cw_wclk wclk 0 40f
cw_wevent wevent 0 20f
cw_wcharge wcharge 0 30f
cw_wchargeb wchargeb 0 30f
cw_wtop_rst wtop_rst 0 60f

* Copies of the window's stages, each biased at its switching threshold. One
* sweep finds every threshold, and each copy's own source then holds it there.
vsweep sweep 0 {vdd/2}
vth_input th_input sweep dc 0 ac 1
xs_input th_input so_input vdda 0 window_inv wn=0.7u wp=2u
vth_inverter th_inverter sweep dc 0 ac 1
xs_inverter th_inverter so_inverter vdda 0 window_inv
vth_driver th_driver sweep dc 0 ac 1
xs_driver th_driver so_driver vdda 0 window_inv wn=2u wp=5u
vth_charge th_charge sweep dc 0 ac 1
xs_charge th_charge so_charge vdda 0 window_inv wn=1.5u wp=4u
vth_nand_open th_nand_open sweep dc 0 ac 1
xs_nand_open th_nand_open vdda so_nand_open vdda 0 window_nand wn=3u wp=4u
vth_nand_close th_nand_close sweep dc 0 ac 1
xs_nand_close vdda th_nand_close so_nand_close vdda 0 window_nand wn=3u wp=4u
vth_nor th_nor sweep dc 0 ac 1
xs_nor th_nor 0 so_nor vdda 0 window_nor
vth_detect th_detect sweep dc 0 ac 1
xs_detect_p so_detect th_detect vdda vdda sg13_hv_pmos w=4u l=0.4u
xs_detect_n so_detect th_detect 0 0 sg13_hv_nmos w=0.3u l=2u

* tracking stage copy with its ramp held at the detector's trip, sensing the
* current noise of the source and switch with the bias's own vbn_stop
xs_pull ramp_hold vdda vdda vdda sg13_hv_pmos w=1u l=0.4u
xs_switch ramp_hold vdda ramp_tail 0 sg13_hv_nmos w=2u l=0.45u
xs_source ramp_tail vbn_stop 0 0 sg13_hv_nmos w=28u l=2u ng=7
vramp_hold ramp_hold ramp_level 0
vramp_level ramp_level 0 dc {vdd-0.93} ac 1
hramp iramp 0 vramp_hold 1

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

op
let ramp_ua = abs(i(vramp_hold)) * 1e6
echo "ramp_current_ua = $&ramp_ua"
noise v(iramp) vramp_level dec 3 100k 10g
setplot previous
wrdata noise_ramp.txt onoise_spectrum

dc vsweep 0.8 3.2 10m
let half = v(vdda)[0] / 2
* A failed meas keeps the previous stage's value, so each starts from 0,
* which the post rejects as a threshold.
foreach stage input inverter driver charge nand_open nand_close nor detect
  let trip = 0
  meas dc trip when v(so_$stage)=$&half
  echo "threshold_$stage = $&trip"
  let offset = trip - half
  alter vth_$stage dc = $&offset
end
foreach stage input inverter driver charge nand_open nand_close nor detect
  noise v(so_$stage) vth_$stage dec 3 10meg 10g
  setplot previous
  wrdata noise_stage_$stage inoise_spectrum
end

tran 20p 58n
wrdata window_edges.txt v(wevent) v(xwin.event_in_start) v(xwin.event_start) v(xwin.xstart_mux.joint) v(xwin.xstart_mux.mid) v(xwin.start_clock) v(xwin.xstart.ckb) v(xwin.xstart.slave) v(wopened) v(wchargeb) v(wcharge) v(wclk) v(xwin.clk_in_stop) v(xwin.clk_stop) v(xwin.xstop_mux.joint) v(xwin.xstop_mux.mid) v(xwin.stop_mux) v(xwin.ramp) v(xwin.detect) v(xwin.stop_sharp) v(xwin.stop_clock) v(xwin.xstop.ckb) v(xwin.xstop.slave) v(wclosed) v(xwin.closedb)
wrdata comparator_strobe.txt v(xcmp_t.strobe) v(xcmp_t.dp) v(xcmp_t.dn)
quit
.endc
.end
