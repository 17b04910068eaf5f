* Rowtick window charge: zero, four measure and one full window, each from reset, at trim code 16
* A 1 TOhm shunt on every node lets the operating point converge at ss_cold
* with the extracted cell and amplifier.
.option method=gear reltol=1e-4 rshunt=1e12
.param code=16
.param tper=31.25n t0=10n

* one slot of 13 periods for each window, starting at these periods
.param b0=1 b1=14 b2=27 b3=40 b4=53 b5=66

* event lead on the closing clock edge in the measure slots
.param e1=6n e2=12n e3=18n e4=24n

* logic outputs change 1 ns after the falling clock edge of period k
.func tl(k) {t0+k*tper+16.7n}
.func te(k) {t0+k*tper}

* supplies and references
vsa vdda_s 0 {vdd}
rsa vdda_s vdda 0.5
csa vdda 0 100p
vsd vddd 0 {vddd}
vrp vrefp_s 0 2.29
rrp vrefp_s vrefp 10
crp vrefp 0 100p
vrn vrefn_s 0 0.45
rrn vrefn_s vrefn 10
crn vrefn 0 100p
vcm vcm_s 0 1.224
rcm vcm_s vcm 1k
ccm vcm 0 10p
iiref 0 iref 10u
riref iref 0 20meg

* bias controls at vdda, trim code as in the channel
ven en 0 {vdd}
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}

* clock and event through 50 Ohm, 200 ps edges
* Seven clock periods in every slot, from its first edge to its reset, then a
* quiet stretch for the on-level residue: a free-running clock cost half the run time.
vclk clk_s 0 pwl({0*tper} 0 {0*tper+0.2n} {vdd} {0*tper+15.625n} {vdd} {0*tper+15.825n} 0
+ {1*tper} 0 {1*tper+0.2n} {vdd} {1*tper+15.625n} {vdd} {1*tper+15.825n} 0
+ {2*tper} 0 {2*tper+0.2n} {vdd} {2*tper+15.625n} {vdd} {2*tper+15.825n} 0
+ {3*tper} 0 {3*tper+0.2n} {vdd} {3*tper+15.625n} {vdd} {3*tper+15.825n} 0
+ {4*tper} 0 {4*tper+0.2n} {vdd} {4*tper+15.625n} {vdd} {4*tper+15.825n} 0
+ {5*tper} 0 {5*tper+0.2n} {vdd} {5*tper+15.625n} {vdd} {5*tper+15.825n} 0
+ {6*tper} 0 {6*tper+0.2n} {vdd} {6*tper+15.625n} {vdd} {6*tper+15.825n} 0
+ {13*tper} 0
+ r=0 td={te(b0)})
rclk clk_s clk 50
vev ev_s 0 pwl(0 0
+ {te(b1+4)-e1} 0 {te(b1+4)-e1+0.2n} {vdd} {te(b1+4)-e1+5n} {vdd} {te(b1+4)-e1+5.2n} 0
+ {te(b2+4)-e2} 0 {te(b2+4)-e2+0.2n} {vdd} {te(b2+4)-e2+5n} {vdd} {te(b2+4)-e2+5.2n} 0
+ {te(b3+4)-e3} 0 {te(b3+4)-e3+0.2n} {vdd} {te(b3+4)-e3+5n} {vdd} {te(b3+4)-e3+5.2n} 0
+ {te(b4+4)-e4} 0 {te(b4+4)-e4+0.2n} {vdd} {te(b4+4)-e4+5n} {vdd} {te(b4+4)-e4+5.2n} 0)
rev ev_s event 50

* window controls as the logic drives them, at vddd through 1 kOhm and the up-shifters
* Each slot releases win_rst at its first falling edge, arms two periods later
* as the logic does after warming the window's clock, and resets at its seventh.
* Zero and measure arm with stop_en high; full raises stop_en one period after arming.
vsel sel_s 0 pwl(0 {vddd} {tl(b1)} {vddd} {tl(b1)+0.2n} 0 {tl(b5)} 0 {tl(b5)+0.2n} {vddd})
varm arm_s 0 pwl(0 0
+ {tl(b0+2)} 0 {tl(b0+2)+0.2n} {vddd} {tl(b0+6)} {vddd} {tl(b0+6)+0.2n} 0
+ {tl(b1+2)} 0 {tl(b1+2)+0.2n} {vddd} {tl(b1+6)} {vddd} {tl(b1+6)+0.2n} 0
+ {tl(b2+2)} 0 {tl(b2+2)+0.2n} {vddd} {tl(b2+6)} {vddd} {tl(b2+6)+0.2n} 0
+ {tl(b3+2)} 0 {tl(b3+2)+0.2n} {vddd} {tl(b3+6)} {vddd} {tl(b3+6)+0.2n} 0
+ {tl(b4+2)} 0 {tl(b4+2)+0.2n} {vddd} {tl(b4+6)} {vddd} {tl(b4+6)+0.2n} 0
+ {tl(b5+2)} 0 {tl(b5+2)+0.2n} {vddd} {tl(b5+6)} {vddd} {tl(b5+6)+0.2n} 0)
vwrst wrst_s 0 pwl(0 {vddd}
+ {tl(b0)} {vddd} {tl(b0)+0.2n} 0 {tl(b0+6)} 0 {tl(b0+6)+0.2n} {vddd}
+ {tl(b1)} {vddd} {tl(b1)+0.2n} 0 {tl(b1+6)} 0 {tl(b1+6)+0.2n} {vddd}
+ {tl(b2)} {vddd} {tl(b2)+0.2n} 0 {tl(b2+6)} 0 {tl(b2+6)+0.2n} {vddd}
+ {tl(b3)} {vddd} {tl(b3)+0.2n} 0 {tl(b3+6)} 0 {tl(b3+6)+0.2n} {vddd}
+ {tl(b4)} {vddd} {tl(b4)+0.2n} 0 {tl(b4+6)} 0 {tl(b4+6)+0.2n} {vddd}
+ {tl(b5)} {vddd} {tl(b5)+0.2n} 0 {tl(b5+6)} 0 {tl(b5+6)+0.2n} {vddd})
vstop stop_s 0 pwl(0 0
+ {tl(b0+2)} 0 {tl(b0+2)+0.2n} {vddd} {tl(b0+6)} {vddd} {tl(b0+6)+0.2n} 0
+ {tl(b1+2)} 0 {tl(b1+2)+0.2n} {vddd} {tl(b1+6)} {vddd} {tl(b1+6)+0.2n} 0
+ {tl(b2+2)} 0 {tl(b2+2)+0.2n} {vddd} {tl(b2+6)} {vddd} {tl(b2+6)+0.2n} 0
+ {tl(b3+2)} 0 {tl(b3+2)+0.2n} {vddd} {tl(b3+6)} {vddd} {tl(b3+6)+0.2n} 0
+ {tl(b4+2)} 0 {tl(b4+2)+0.2n} {vddd} {tl(b4+6)} {vddd} {tl(b4+6)+0.2n} 0
+ {tl(b5+3)} 0 {tl(b5+3)+0.2n} {vddd} {tl(b5+6)} {vddd} {tl(b5+6)+0.2n} 0)
rsel sel_s sel_clk 1k
rarm arm_s arm 1k
rwrst wrst_s win_rst 1k
rstop stop_s stop_en 1k
xup_arm arm arm_h vddd vdda 0 level_up
xup_sel sel_clk sel_clk_h vddd vdda 0 level_up
xup_stop stop_en stop_en_h vddd vdda 0 level_up
xup_wrst win_rst win_rst_h vddd vdda 0 level_up

* analog core, with the current sensed between the cell and the top plate
xbias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda 0 bias
xamp vref_s ns vcg vbn iref vdda 0 boost_amp
xcell vg_src vcg von charge chargeb cell_out ns vdda 0 charge_cell
vsense cell_out top 0
xdac top lsb vdda 0 0 0 0 0 0 0 0 0 top_rst vrefp vrefn vdda 0 cdac
xcmp top vcm clk 0 comp vdda 0 comparator
xwin clk event arm_h sel_clk_h stop_en_h win_rst_h vbn_stop charge chargeb opened closed top_rst vdda 0 window
ccomp comp 0 10f

* estimated wire loads of the channel
cw_top top 0 50f
cw_lsb lsb 0 8f
cw_ns ns 0 20f
cw_vcg vcg 0 20f
cw_charge charge 0 15f
cw_chargeb chargeb 0 15f
cw_toprst top_rst 0 20f
cw_vcm vcm 0 20f
cw_clk clk 0 40f
cw_event event 0 20f

.tran 2n {te(b5+13)}
.control
save i(vsense) v(von) v(charge)
run
wrdata window_charge_out.txt i(vsense) v(von) v(charge)
quit
.endc
.end
