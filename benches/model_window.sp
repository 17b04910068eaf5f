* Rowtick model: a zero window from reset at trim codes 0 and 31, charge sensed into the top plate
.option method=gear reltol=1e-4 rshunt=1e12
.param code=0
.param tper=31.25n t0=10n
.param b0=1

* logic outputs change 1 ns after the falling clock edge of period k
.func tl(k) {t0+k*tper+16.7n}
.func te(k) {t0+k*tper}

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

ven en 0 {vdd}
vt4 trim4 0 {vdd*(floor(code/16)%2)}
vt3 trim3 0 {vdd*(floor(code/8)%2)}
vt2 trim2 0 {vdd*(floor(code/4)%2)}
vt1 trim1 0 {vdd*(floor(code/2)%2)}
vt0 trim0 0 {vdd*(code%2)}

* seven clock periods from the slot's first edge, then quiet, as in the
* window charge deck; no event
vclk clk_s 0 pwl({te(b0)} 0 {te(b0)+0.2n} {vdd} {te(b0)+15.625n} {vdd} {te(b0)+15.825n} 0
+ {te(b0+1)} 0 {te(b0+1)+0.2n} {vdd} {te(b0+1)+15.625n} {vdd} {te(b0+1)+15.825n} 0
+ {te(b0+2)} 0 {te(b0+2)+0.2n} {vdd} {te(b0+2)+15.625n} {vdd} {te(b0+2)+15.825n} 0
+ {te(b0+3)} 0 {te(b0+3)+0.2n} {vdd} {te(b0+3)+15.625n} {vdd} {te(b0+3)+15.825n} 0
+ {te(b0+4)} 0 {te(b0+4)+0.2n} {vdd} {te(b0+4)+15.625n} {vdd} {te(b0+4)+15.825n} 0
+ {te(b0+5)} 0 {te(b0+5)+0.2n} {vdd} {te(b0+5)+15.625n} {vdd} {te(b0+5)+15.825n} 0
+ {te(b0+6)} 0 {te(b0+6)+0.2n} {vdd} {te(b0+6)+15.625n} {vdd} {te(b0+6)+15.825n} 0)
rclk clk_s clk 50
vev event 0 0

* zero mode: win_rst falls at the first falling edge, arm and stop_en two periods later
vsel sel_s 0 {vddd}
varm arm_s 0 pwl(0 0 {tl(b0+2)} 0 {tl(b0+2)+0.2n} {vddd} {tl(b0+6)} {vddd} {tl(b0+6)+0.2n} 0)
vwrst wrst_s 0 pwl(0 {vddd} {tl(b0)} {vddd} {tl(b0)+0.2n} 0 {tl(b0+6)} 0 {tl(b0+6)+0.2n} {vddd})
vstop stop_s 0 pwl(0 0 {tl(b0+2)} 0 {tl(b0+2)+0.2n} {vddd} {tl(b0+6)} {vddd} {tl(b0+6)+0.2n} 0)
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

* The stop path's stage is starved from the cell's mirror, so the zero window
* grows as the trim lowers the current, and its charge cannot be scaled from
* one code.
.control
save i(vsense) v(charge) v(top)
foreach trim 0 31
  alterparam code = $trim
  reset
  tran 2n 202.5n
  wrdata model_window_$trim i(vsense) v(charge) v(top)
  destroy all
end
quit
.endc
.end
