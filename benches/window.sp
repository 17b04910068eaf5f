* Rowtick window: charge pulse widths in zero, 15 ns measure and full mode, and an event held high at arming
* The window's latches and multiplexer nodes float while it is held in reset,
* and a 1 TOhm shunt on every node lets the operating point converge at every corner.
.option rshunt=1e12 method=gear reltol=1e-4
.param code=16
.param tper=31.25n t0=10n
.param a0=2 a1=11 a2=20 a3=29
.param logic=0.2n

* supplies and references
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
csa vdda 0 100p
vsd vddd_s 0 {vddd}
rsd vddd_s vddd 0.5
csd vddd 0 100p
vrp vrefp_s 0 2.29
rrp vrefp_s vrefp 10
crp vrefp 0 100p
vrn vrefn_s 0 0.45
rrn vrefn_s vrefn 10
crn vrefn 0 100p
iiref 0 iref 10u
riref iref 0 20meg

* clock and event through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} {t0} 0.2n 0.2n 15.425n {tper})
rclk clk_s clk 50
vev ev_s 0 pwl(0 0
+ {t0+(a1+3)*tper-15n} 0 {t0+(a1+3)*tper-15n+0.2n} {vdd} {t0+(a1+3)*tper-10n} {vdd} {t0+(a1+3)*tper-10n+0.2n} 0
+ {t0+(a3+0.5)*tper-3n} 0 {t0+(a3+0.5)*tper-2.8n} {vdd} {t0+(a3+0.5)*tper+6n} {vdd} {t0+(a3+0.5)*tper+6.2n} 0)
rev ev_s event 50

* control lines as the logic drives them, 0.2 ns after a falling clock edge
* Arming edges: zero at a0, measure at a1, full at a2, and measure with the
* event already high at a3. win_rst falls two periods before each.
* Slots are nine periods apart, not a conversion's fifteen. The gate holds the
* window still after it closes, so the shorter gap moves no width by more
* than 0.1 ps.
vwrst wrst_s 0 pwl(0 {vddd}
+ {t0+(a0-1.5)*tper+logic} {vddd} {t0+(a0-1.5)*tper+logic+0.1n} 0 {t0+(a0+5.5)*tper+logic} 0 {t0+(a0+5.5)*tper+logic+0.1n} {vddd}
+ {t0+(a1-1.5)*tper+logic} {vddd} {t0+(a1-1.5)*tper+logic+0.1n} 0 {t0+(a1+5.5)*tper+logic} 0 {t0+(a1+5.5)*tper+logic+0.1n} {vddd}
+ {t0+(a2-1.5)*tper+logic} {vddd} {t0+(a2-1.5)*tper+logic+0.1n} 0 {t0+(a2+5.5)*tper+logic} 0 {t0+(a2+5.5)*tper+logic+0.1n} {vddd}
+ {t0+(a3-1.5)*tper+logic} {vddd} {t0+(a3-1.5)*tper+logic+0.1n} 0 {t0+(a3+3.5)*tper+logic} 0 {t0+(a3+3.5)*tper+logic+0.1n} {vddd})
rwrst wrst_s win_rst 1k
varm arm_s 0 pwl(0 0
+ {t0+(a0+0.5)*tper+logic} 0 {t0+(a0+0.5)*tper+logic+0.1n} {vddd} {t0+(a0+5.5)*tper+logic} {vddd} {t0+(a0+5.5)*tper+logic+0.1n} 0
+ {t0+(a1+0.5)*tper+logic} 0 {t0+(a1+0.5)*tper+logic+0.1n} {vddd} {t0+(a1+5.5)*tper+logic} {vddd} {t0+(a1+5.5)*tper+logic+0.1n} 0
+ {t0+(a2+0.5)*tper+logic} 0 {t0+(a2+0.5)*tper+logic+0.1n} {vddd} {t0+(a2+5.5)*tper+logic} {vddd} {t0+(a2+5.5)*tper+logic+0.1n} 0
+ {t0+(a3+0.5)*tper+logic} 0 {t0+(a3+0.5)*tper+logic+0.1n} {vddd} {t0+(a3+2.5)*tper+logic} {vddd} {t0+(a3+2.5)*tper+logic+0.1n} 0)
rarm arm_s arm 1k
vstop stop_s 0 pwl(0 0
+ {t0+(a0+0.5)*tper+logic} 0 {t0+(a0+0.5)*tper+logic+0.1n} {vddd} {t0+(a0+5.5)*tper+logic} {vddd} {t0+(a0+5.5)*tper+logic+0.1n} 0
+ {t0+(a1+0.5)*tper+logic} 0 {t0+(a1+0.5)*tper+logic+0.1n} {vddd} {t0+(a1+5.5)*tper+logic} {vddd} {t0+(a1+5.5)*tper+logic+0.1n} 0
+ {t0+(a2+1.5)*tper+logic} 0 {t0+(a2+1.5)*tper+logic+0.1n} {vddd} {t0+(a2+5.5)*tper+logic} {vddd} {t0+(a2+5.5)*tper+logic+0.1n} 0
+ {t0+(a3+0.5)*tper+logic} 0 {t0+(a3+0.5)*tper+logic+0.1n} {vddd} {t0+(a3+3.5)*tper+logic} {vddd} {t0+(a3+3.5)*tper+logic+0.1n} 0)
rstop stop_s stop_en 1k
vsel sel_s 0 pwl(0 {vddd}
+ {t0+(a1-2.5)*tper+logic} {vddd} {t0+(a1-2.5)*tper+logic+0.1n} 0
+ {t0+(a2-2.5)*tper+logic} 0 {t0+(a2-2.5)*tper+logic+0.1n} {vddd}
+ {t0+(a3-2.5)*tper+logic} {vddd} {t0+(a3-2.5)*tper+logic+0.1n} 0)
rsel sel_s sel_clk 1k
* enable and trim are static, so they come in at vdda
ven en_h 0 {vdd}
vt4 trim4_h 0 {vdd*(floor(code/16)%2)}
vt3 trim3_h 0 {vdd*(floor(code/8)%2)}
vt2 trim2_h 0 {vdd*(floor(code/4)%2)}
vt1 trim1_h 0 {vdd*(floor(code/2)%2)}
vt0 trim0_h 0 {vdd*(code%2)}

* control level shifters as in the channel
xup_arm arm arm_h vddd vdda 0 level_up
xup_sel sel_clk sel_clk_h vddd vdda 0 level_up
xup_stop stop_en stop_en_h vddd vdda 0 level_up
xup_wrst win_rst win_rst_h vddd vdda 0 level_up
xdn_clk clk clk_l vddd vdda 0 level_down
xdn_closed closed closed_l vddd vdda 0 level_down
cclk_l clk_l 0 10f
cclosed_l closed_l 0 10f

* the window with the blocks that bias and load it
xbias iref en_h trim4_h trim3_h trim2_h trim1_h trim0_h vg_src vref_s von vbn vbn_stop vdda 0 bias
xamp vref_s ns vcg vbn iref vdda 0 boost_amp
xcell vg_src vcg von charge chargeb top ns vdda 0 charge_cell
xdac top lsb vdda 0 0 0 0 0 0 0 0 0 top_rst vrefp vrefn vdda 0 cdac
xwin clk event arm_h sel_clk_h stop_en_h win_rst_h vbn_stop charge chargeb opened closed top_rst vdda 0 window

* wiring estimates of the top level
cw_top top 0 50f
cw_lsb lsb 0 8f
cw_ns ns 0 20f
cw_vcg vcg 0 20f
cw_charge charge 0 15f
cw_chargeb chargeb 0 15f
cw_toprst top_rst 0 20f
* clock wire and the comparator's strobe gate
cw_clk clk 0 45f
cw_event event 0 20f

* A mismatch sample is judged on the legs alone, and its run stops at
* {t0+(a1+4)*tper}, after the measure slot, with no clock gate measures or
* saves.
.tran 0.5n {t0+(a3+4)*tper}

* clock level where the window's clock gate turns on and off, low every time
.meas tran gate_on_clock_zero find v(clk) when v(xwin.clock_on)={vdd/2} rise=1
.meas tran gate_on_clock_measure find v(clk) when v(xwin.clock_on)={vdd/2} rise=2
.meas tran gate_on_clock_full find v(clk) when v(xwin.clock_on)={vdd/2} rise=3
.meas tran gate_on_clock_held find v(clk) when v(xwin.clock_on)={vdd/2} rise=4
.meas tran gate_off_clock_zero find v(clk) when v(xwin.clock_on)={vdd/2} fall=1
.meas tran gate_off_clock_measure find v(clk) when v(xwin.clock_on)={vdd/2} fall=2
.meas tran gate_off_clock_full find v(clk) when v(xwin.clock_on)={vdd/2} fall=3
.meas tran gate_off_clock_held find v(clk) when v(xwin.clock_on)={vdd/2} fall=4
.meas tran gate_clock_max param='max(max(max(abs(gate_on_clock_zero), abs(gate_on_clock_measure)), max(abs(gate_on_clock_full), abs(gate_on_clock_held))), max(max(abs(gate_off_clock_zero), abs(gate_off_clock_measure)), max(abs(gate_off_clock_full), abs(gate_off_clock_held))))'

.control
save v(charge) v(chargeb) v(opened) v(closed) v(clk) v(xwin.clock_on)
run
wrdata window_out.txt v(charge) v(chargeb) v(opened) v(closed)
quit
.endc
.end
