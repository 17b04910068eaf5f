* sar_ctrl as Icarus co-simulation behind XSPICE bridges

* Clock pin to output pins, the routed logic's latest at its slow corner
* (flow bench, output_latest_ns). The two bridges add 0.2 ns of it.
.param logic_delay=1.21n

.subckt sar_ctrl clk rst_n start mode1 mode0 comp closed arm sel_clk stop_en win_rst cmp_en bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done no_event saturated vddd vss

* inputs
ain [clk rst_n start mode1 mode0 comp closed]
+ [d_clk d_rst_n d_start d_mode1 d_mode0 d_comp d_closed] to_logic
* One threshold with no unknown band: an input passing through an unknown
* state would give the logic two clock edges for every real one.
.model to_logic adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=100p fall_delay=100p)

* logic
* Build the image with exactly the name given here. A wrong name gives a model
* with no ports, which ngspice reports only as a warning, and every output
* then stays where it started (win_rst never falls).
acore [d_clk d_rst_n d_start d_mode1 d_mode0 d_comp d_closed]
+ [d_arm d_sel_clk d_stop_en d_win_run d_cmp_en
+ d_bot9 d_bot8 d_bot7 d_bot6 d_bot5 d_bot4 d_bot3 d_bot2 d_bot1 d_bot0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_done d_no_event d_saturated] cosim
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl_cosim"]
+ delay={logic_delay-0.2n}

* window reset back to its own polarity
awin_rst d_win_run d_win_rst restore
.model restore d_inverter (rise_delay=10p fall_delay=10p)

* outputs
aout [d_arm d_sel_clk d_stop_en d_win_rst d_cmp_en
+ d_bot9 d_bot8 d_bot7 d_bot6 d_bot5 d_bot4 d_bot3 d_bot2 d_bot1 d_bot0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_done d_no_event d_saturated]
+ [a_arm a_sel_clk a_stop_en a_win_rst a_cmp_en
+ a_bot9 a_bot8 a_bot7 a_bot6 a_bot5 a_bot4 a_bot3 a_bot2 a_bot1 a_bot0
+ a_code9 a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0
+ a_done a_no_event a_saturated] to_level
.model to_level dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=100p t_fall=100p)

* cell driver resistance
rarm a_arm arm 1k
rsel_clk a_sel_clk sel_clk 1k
rstop_en a_stop_en stop_en 1k
rwin_rst a_win_rst win_rst 1k
rcmp_en a_cmp_en cmp_en 1k
rbot9 a_bot9 bot9 1k
rbot8 a_bot8 bot8 1k
rbot7 a_bot7 bot7 1k
rbot6 a_bot6 bot6 1k
rbot5 a_bot5 bot5 1k
rbot4 a_bot4 bot4 1k
rbot3 a_bot3 bot3 1k
rbot2 a_bot2 bot2 1k
rbot1 a_bot1 bot1 1k
rbot0 a_bot0 bot0 1k
rcode9 a_code9 code9 1k
rcode8 a_code8 code8 1k
rcode7 a_code7 code7 1k
rcode6 a_code6 code6 1k
rcode5 a_code5 code5 1k
rcode4 a_code4 code4 1k
rcode3 a_code3 code3 1k
rcode2 a_code2 code2 1k
rcode1 a_code1 code1 1k
rcode0 a_code0 code0 1k
rdone a_done done 1k
rno_event a_no_event no_event 1k
rsaturated a_saturated saturated 1k

.ends sar_ctrl
