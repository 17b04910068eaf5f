* Rowtick code edges: array, comparator, shifters and logic on bench charges
.include $ROOT/rtl/sar_ctrl.spice
* Gear as in the channel deck: under trapezoidal integration a search at tt
* stopped with a time step too small. With XSPICE devices present ngspice cuts
* trtol to 1, so it is set back as in the channel deck. KLU takes less than
* half the time of the default solver here, with the same codes, but lost its
* time step in one search at ff_cold where the default solver did not, so the
* bench runs such a step again without it.
.option method=gear reltol=1e-4 xtrtol=7 klu

* Every slot is one zero-mode conversion of its own charge. The charge ends
* 2 ns before closed rises, on the rising edge before the logic first looks
* at it, so every search starts on the same falling edge whatever the width,
* and done comes 10.5 periods after closed. Closed and the plate reset are
* released 10 ns after that, and the next start follows on the next falling edge.
.param tper=31.25n t0=10n edge=0.2n
.param first=2 warm=2 slot=14
.param span={slot*tper}
.param hold={10.5*tper+10n}
.param current=150u

* charge widths of the slots, near the tt edges of codes 63 to 65, 255 to 257,
* 511 to 513, 767 to 769 and 959 to 961; the bench sets them and slots
.param slots=15
.param width0=1.354n width1=1.389n width2=1.424n
.param width3=8.020n width4=8.055n width5=8.090n
.param width6=16.909n width7=16.943n width8=16.978n
.param width9=25.797n width10=25.832n width11=25.866n
.param width12=32.463n width13=32.498n width14=32.533n

* closed of each slot, on the rising edge after the logic arms
.param close0={t0+(first+warm+1)*tper}
.param close1={close0+span} close2={close0+2*span} close3={close0+3*span}
.param close4={close0+4*span} close5={close0+5*span} close6={close0+6*span}
.param close7={close0+7*span} close8={close0+8*span} close9={close0+9*span}
.param close10={close0+10*span} close11={close0+11*span} close12={close0+12*span}
.param close13={close0+13*span} close14={close0+14*span}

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

* clock through 50 Ohm
vclk clk_s 0 pulse(0 {vdd} {t0} 0.2n 0.2n 15.425n {tper})
rclk clk_s clk 50

* The cell is replaced by a 150 uA pulse with 200 ps edges into the top plate,
* whose charge is the current times the width exactly.
icharge 0 top pwl(0 0
+ {close0-2n-width0-edge} 0 {close0-2n-width0} {current} {close0-2n-edge} {current} {close0-2n} 0
+ {close1-2n-width1-edge} 0 {close1-2n-width1} {current} {close1-2n-edge} {current} {close1-2n} 0
+ {close2-2n-width2-edge} 0 {close2-2n-width2} {current} {close2-2n-edge} {current} {close2-2n} 0
+ {close3-2n-width3-edge} 0 {close3-2n-width3} {current} {close3-2n-edge} {current} {close3-2n} 0
+ {close4-2n-width4-edge} 0 {close4-2n-width4} {current} {close4-2n-edge} {current} {close4-2n} 0
+ {close5-2n-width5-edge} 0 {close5-2n-width5} {current} {close5-2n-edge} {current} {close5-2n} 0
+ {close6-2n-width6-edge} 0 {close6-2n-width6} {current} {close6-2n-edge} {current} {close6-2n} 0
+ {close7-2n-width7-edge} 0 {close7-2n-width7} {current} {close7-2n-edge} {current} {close7-2n} 0
+ {close8-2n-width8-edge} 0 {close8-2n-width8} {current} {close8-2n-edge} {current} {close8-2n} 0
+ {close9-2n-width9-edge} 0 {close9-2n-width9} {current} {close9-2n-edge} {current} {close9-2n} 0
+ {close10-2n-width10-edge} 0 {close10-2n-width10} {current} {close10-2n-edge} {current} {close10-2n} 0
+ {close11-2n-width11-edge} 0 {close11-2n-width11} {current} {close11-2n-edge} {current} {close11-2n} 0
+ {close12-2n-width12-edge} 0 {close12-2n-width12} {current} {close12-2n-edge} {current} {close12-2n} 0
+ {close13-2n-width13-edge} 0 {close13-2n-width13} {current} {close13-2n-edge} {current} {close13-2n} 0
+ {close14-2n-width14-edge} 0 {close14-2n-width14} {current} {close14-2n-edge} {current} {close14-2n} 0)

* The window's plate reset, through 50 Ohm, lets go 1 ns before the charge.
vrst rst_s 0 pwl(0 {vdd}
+ {close0-3n-width0-edge} {vdd} {close0-3n-width0} 0 {close0+hold+5n} 0 {close0+hold+5n+edge} {vdd}
+ {close1-3n-width1-edge} {vdd} {close1-3n-width1} 0 {close1+hold+5n} 0 {close1+hold+5n+edge} {vdd}
+ {close2-3n-width2-edge} {vdd} {close2-3n-width2} 0 {close2+hold+5n} 0 {close2+hold+5n+edge} {vdd}
+ {close3-3n-width3-edge} {vdd} {close3-3n-width3} 0 {close3+hold+5n} 0 {close3+hold+5n+edge} {vdd}
+ {close4-3n-width4-edge} {vdd} {close4-3n-width4} 0 {close4+hold+5n} 0 {close4+hold+5n+edge} {vdd}
+ {close5-3n-width5-edge} {vdd} {close5-3n-width5} 0 {close5+hold+5n} 0 {close5+hold+5n+edge} {vdd}
+ {close6-3n-width6-edge} {vdd} {close6-3n-width6} 0 {close6+hold+5n} 0 {close6+hold+5n+edge} {vdd}
+ {close7-3n-width7-edge} {vdd} {close7-3n-width7} 0 {close7+hold+5n} 0 {close7+hold+5n+edge} {vdd}
+ {close8-3n-width8-edge} {vdd} {close8-3n-width8} 0 {close8+hold+5n} 0 {close8+hold+5n+edge} {vdd}
+ {close9-3n-width9-edge} {vdd} {close9-3n-width9} 0 {close9+hold+5n} 0 {close9+hold+5n+edge} {vdd}
+ {close10-3n-width10-edge} {vdd} {close10-3n-width10} 0 {close10+hold+5n} 0 {close10+hold+5n+edge} {vdd}
+ {close11-3n-width11-edge} {vdd} {close11-3n-width11} 0 {close11+hold+5n} 0 {close11+hold+5n+edge} {vdd}
+ {close12-3n-width12-edge} {vdd} {close12-3n-width12} 0 {close12+hold+5n} 0 {close12+hold+5n+edge} {vdd}
+ {close13-3n-width13-edge} {vdd} {close13-3n-width13} 0 {close13+hold+5n} 0 {close13+hold+5n+edge} {vdd}
+ {close14-3n-width14-edge} {vdd} {close14-3n-width14} 0 {close14+hold+5n} 0 {close14+hold+5n+edge} {vdd})
rrst rst_s top_rst 50

* closed reaches the logic 2 ns after the charge ends
vclosed closed 0 pwl(0 0
+ {close0} 0 {close0+edge} {vddd} {close0+hold} {vddd} {close0+hold+edge} 0
+ {close1} 0 {close1+edge} {vddd} {close1+hold} {vddd} {close1+hold+edge} 0
+ {close2} 0 {close2+edge} {vddd} {close2+hold} {vddd} {close2+hold+edge} 0
+ {close3} 0 {close3+edge} {vddd} {close3+hold} {vddd} {close3+hold+edge} 0
+ {close4} 0 {close4+edge} {vddd} {close4+hold} {vddd} {close4+hold+edge} 0
+ {close5} 0 {close5+edge} {vddd} {close5+hold} {vddd} {close5+hold+edge} 0
+ {close6} 0 {close6+edge} {vddd} {close6+hold} {vddd} {close6+hold+edge} 0
+ {close7} 0 {close7+edge} {vddd} {close7+hold} {vddd} {close7+hold+edge} 0
+ {close8} 0 {close8+edge} {vddd} {close8+hold} {vddd} {close8+hold+edge} 0
+ {close9} 0 {close9+edge} {vddd} {close9+hold} {vddd} {close9+hold+edge} 0
+ {close10} 0 {close10+edge} {vddd} {close10+hold} {vddd} {close10+hold+edge} 0
+ {close11} 0 {close11+edge} {vddd} {close11+hold} {vddd} {close11+hold+edge} 0
+ {close12} 0 {close12+edge} {vddd} {close12+hold} {vddd} {close12+hold+edge} 0
+ {close13} 0 {close13+edge} {vddd} {close13+hold} {vddd} {close13+hold+edge} 0
+ {close14} 0 {close14+edge} {vddd} {close14+hold} {vddd} {close14+hold+edge} 0)

* start request on the falling edge 2.5 periods before closed
vstart start 0 pwl(0 0
+ {close0-2.5*tper-8n} 0 {close0-2.5*tper-8n+edge} {vddd} {close0-2.5*tper+8n} {vddd} {close0-2.5*tper+8n+edge} 0
+ {close1-2.5*tper-8n} 0 {close1-2.5*tper-8n+edge} {vddd} {close1-2.5*tper+8n} {vddd} {close1-2.5*tper+8n+edge} 0
+ {close2-2.5*tper-8n} 0 {close2-2.5*tper-8n+edge} {vddd} {close2-2.5*tper+8n} {vddd} {close2-2.5*tper+8n+edge} 0
+ {close3-2.5*tper-8n} 0 {close3-2.5*tper-8n+edge} {vddd} {close3-2.5*tper+8n} {vddd} {close3-2.5*tper+8n+edge} 0
+ {close4-2.5*tper-8n} 0 {close4-2.5*tper-8n+edge} {vddd} {close4-2.5*tper+8n} {vddd} {close4-2.5*tper+8n+edge} 0
+ {close5-2.5*tper-8n} 0 {close5-2.5*tper-8n+edge} {vddd} {close5-2.5*tper+8n} {vddd} {close5-2.5*tper+8n+edge} 0
+ {close6-2.5*tper-8n} 0 {close6-2.5*tper-8n+edge} {vddd} {close6-2.5*tper+8n} {vddd} {close6-2.5*tper+8n+edge} 0
+ {close7-2.5*tper-8n} 0 {close7-2.5*tper-8n+edge} {vddd} {close7-2.5*tper+8n} {vddd} {close7-2.5*tper+8n+edge} 0
+ {close8-2.5*tper-8n} 0 {close8-2.5*tper-8n+edge} {vddd} {close8-2.5*tper+8n} {vddd} {close8-2.5*tper+8n+edge} 0
+ {close9-2.5*tper-8n} 0 {close9-2.5*tper-8n+edge} {vddd} {close9-2.5*tper+8n} {vddd} {close9-2.5*tper+8n+edge} 0
+ {close10-2.5*tper-8n} 0 {close10-2.5*tper-8n+edge} {vddd} {close10-2.5*tper+8n} {vddd} {close10-2.5*tper+8n+edge} 0
+ {close11-2.5*tper-8n} 0 {close11-2.5*tper-8n+edge} {vddd} {close11-2.5*tper+8n} {vddd} {close11-2.5*tper+8n+edge} 0
+ {close12-2.5*tper-8n} 0 {close12-2.5*tper-8n+edge} {vddd} {close12-2.5*tper+8n} {vddd} {close12-2.5*tper+8n+edge} 0
+ {close13-2.5*tper-8n} 0 {close13-2.5*tper-8n+edge} {vddd} {close13-2.5*tper+8n} {vddd} {close13-2.5*tper+8n+edge} 0
+ {close14-2.5*tper-8n} 0 {close14-2.5*tper-8n+edge} {vddd} {close14-2.5*tper+8n} {vddd} {close14-2.5*tper+8n+edge} 0)
vrst_n rst_n 0 pwl(0 0 30n 0 30.2n {vddd})
vm1 mode1 0 0
vm0 mode0 0 {vddd}

* array, comparator and shifters as the channel connects them
xdac top lsb bot9_h bot8_h bot7_h bot6_h bot5_h bot4_h bot3_h bot2_h bot1_h bot0_h top_rst vrefp vrefn vdda 0 cdac
xcmp top vcm clk cmp_en_h comp_h vdda 0 comparator
xdn_clk clk clk_l vddd vdda 0 level_down
xdn_comp comp_h comp_l vddd vdda 0 level_down
xup_cmp cmp_en cmp_en_h vddd vdda 0 level_up
xup_b9 bot9 bot9_h vddd vdda 0 level_up
xup_b8 bot8 bot8_h vddd vdda 0 level_up
xup_b7 bot7 bot7_h vddd vdda 0 level_up
xup_b6 bot6 bot6_h vddd vdda 0 level_up
xup_b5 bot5 bot5_h vddd vdda 0 level_up
xup_b4 bot4 bot4_h vddd vdda 0 level_up
xup_b3 bot3 bot3_h vddd vdda 0 level_up
xup_b2 bot2 bot2_h vddd vdda 0 level_up
xup_b1 bot1 bot1_h vddd vdda 0 level_up
xup_b0 bot0 bot0_h vddd vdda 0 level_up

* the channel's estimated wire loads on these nets
cw_top top 0 50f
cw_lsb lsb 0 8f
cw_toprst top_rst 0 20f
cw_vcm vcm 0 20f
cw_clk clk 0 40f

xlogic clk_l rst_n start mode1 mode0 comp_l closed arm sel_clk stop_en win_rst cmp_en
+ bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done no_event saturated vddd 0 sar_ctrl

* Steps of up to 1 ns between edges, as in the kickback bench.
.tran 0.2n {close0+(slots-1)*span+hold+10n} 0 1n

* The bench passes a step's widths and the logic's output delay as variables
* (ngspice -D), which are set here before the circuit is built again: the
* co-simulation cannot restart, so a step is one run.
.control
if $?logic_delay
  alterparam logic_delay = $logic_delay
  set rebuild
end
if $?slots
  alterparam slots = $slots
  alterparam width0 = $width0
  alterparam width1 = $width1
  alterparam width2 = $width2
  alterparam width3 = $width3
  alterparam width4 = $width4
  alterparam width5 = $width5
  alterparam width6 = $width6
  alterparam width7 = $width7
  alterparam width8 = $width8
  alterparam width9 = $width9
  alterparam width10 = $width10
  alterparam width11 = $width11
  alterparam width12 = $width12
  alterparam width13 = $width13
  alterparam width14 = $width14
  set rebuild
end
if $?rebuild
  reset
end
save v(done) v(saturated) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
wrdata code_edges_out.txt v(done) v(saturated) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
quit
.endc
.end
