* Rowtick whole channel: zero, full period, 15 ns and an early event at trim code 16
.include $ROOT/analog/rowtick.spice
.include $ROOT/rtl/sar_ctrl.spice
* With XSPICE devices present ngspice cuts trtol to 1, which adds about 40 %
* more timepoints without making the analog part more accurate, so it is set back.
* A 1 TOhm shunt on every node lets the whole channel's operating point
* converge, which it does not with the window's internal nodes floating in
* reset. It leaks about 1 pA from the top plate, 0.1 LSB over a conversion.
.option rshunt=1e12 method=gear reltol=1e-4 xtrtol=7
* KLU saves about 13 % of a conversion's CPU. It loses the operating point at
* ss_cold with trim code 0, which this deck never uses, and the deck cannot run
* a second attempt with the co-simulation, so drop this line if it fails.
.option klu

.param code=16
.param tper=31.25n t0=10n
* Each conversion is requested two periods after the last one is done, as in
* the command benches.
.param a0=2 a1=17 a2=33 a3=50
* The logic runs the window's clock for two periods before it arms the window.
.param warm=2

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
vcm vcm_s 0 1.224
rcm vcm_s vcm 1k
ccm vcm 0 10p

* reference current: 10 uA from a cascoded source
iiref 0 iref 10u
riref iref 0 20meg

* clock and event through 50 Ohm
* The last event rises 3 ns before the arming edge and is still high across it.
vclk clk_s 0 pulse(0 {vdd} {t0} 0.2n 0.2n 15.425n {tper})
rclk clk_s clk 50
vev ev_s 0 pwl(0 0
+ {t0+(a2+warm+2)*tper+16.25n} 0 {t0+(a2+warm+2)*tper+16.45n} {vdd} {t0+(a2+warm+2)*tper+21.25n} {vdd} {t0+(a2+warm+2)*tper+21.45n} 0
+ {t0+(a3+warm)*tper+12.625n} 0 {t0+(a3+warm)*tper+12.825n} {vdd} {t0+(a3+warm)*tper+17.625n} {vdd} {t0+(a3+warm)*tper+17.825n} 0)
rev ev_s event 50

* logic inputs at vddd through 1 kOhm
ven en_s 0 {vddd}
ren en_s en 1k
vrst rst_s 0 pwl(0 0 30n 0 30.2n {vddd})
rrst rst_s rst_n 1k
vstart st_s 0 pwl(0 0
+ {t0+a0*tper+7.625n} 0 {t0+a0*tper+7.825n} {vddd} {t0+a0*tper+23.625n} {vddd} {t0+a0*tper+23.825n} 0
+ {t0+a1*tper+7.625n} 0 {t0+a1*tper+7.825n} {vddd} {t0+a1*tper+23.625n} {vddd} {t0+a1*tper+23.825n} 0
+ {t0+a2*tper+7.625n} 0 {t0+a2*tper+7.825n} {vddd} {t0+(a2+warm+3)*tper+20n} {vddd} {t0+(a2+warm+3)*tper+20.2n} 0
+ {t0+a3*tper+7.625n} 0 {t0+a3*tper+7.825n} {vddd} {t0+(a3+warm+1)*tper+23.625n} {vddd} {t0+(a3+warm+1)*tper+23.825n} 0)
rstart st_s start 1k
vm1 m1_s 0 pwl(0 0 {t0+(a1-3)*tper} 0 {t0+(a1-3)*tper+0.2n} {vddd} {t0+(a2-3)*tper} {vddd} {t0+(a2-3)*tper+0.2n} 0)
rm1 m1_s mode1 1k
vm0 m0_s 0 pwl(0 {vddd} {t0+(a1-3)*tper} {vddd} {t0+(a1-3)*tper+0.2n} 0)
rm0 m0_s mode0 1k
vt4 trim4 0 {vddd*(floor(code/16)%2)}
vt3 trim3 0 {vddd*(floor(code/8)%2)}
vt2 trim2 0 {vddd*(floor(code/4)%2)}
vt1 trim1 0 {vddd*(floor(code/2)%2)}
vt0 trim0 0 {vddd*(code%2)}

xdut vdda vddd 0 iref vrefp vrefn vcm clk event en rst_n start mode1 mode0
+ trim4 trim3 trim2 trim1 trim0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done no_event saturated rowtick

* output pins load
cdone done 0 10f
cnoev no_event 0 10f
csat saturated 0 10f

.tran 0.5n {t0+(a3+warm+4)*tper}
.meas tran analog_current avg i(vsa) from={t0+(a1+warm+1)*tper+2n} to={t0+(a1+warm+2)*tper}
.meas tran logic_current avg i(vsd) from={t0+(a1+warm+1)*tper+2n} to={t0+(a1+warm+2)*tper}
.meas tran charge_power_mw param='-(analog_current*vdd+logic_current*vddd)*1e3'
.meas tran win_rst_in_reset find v(xdut.win_rst) at=25n
.meas tran win_rst_lowest min v(xdut.win_rst)

* The control block runs the analysis and quits: batch mode would run the
* netlist's analysis a second time, and the Icarus co-simulation cannot restart.
.control
save v(done) v(no_event) v(saturated) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsa) i(vsd) v(xdut.win_rst)
run
wrdata channel_out.txt v(done) v(no_event) v(saturated) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
quit
.endc
.end
