* Rowtick noise estimate: window stages at their thresholds and the tracking stage
.param code=16
.option itl1=500

vdda vdda 0 {vdd}
iiref 0 iref 10u
riref iref 0 20meg
ven en 0 {vdd}
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}

* bias for the tracking stage
xbias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda 0 bias
cstop vbn_stop 0 50f

* The window's own load on vbn_stop, its decoupling cap and its idle tracking
* source, filters the bias noise that reaches the tracking stage above 3 MHz.
xs_bias_cap vbn_stop 0 cap_cmim w=26u l=26u
xs_idle 0 vbn_stop 0 0 sg13_hv_nmos w=28u l=2u ng=7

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

quit
.endc
.end
