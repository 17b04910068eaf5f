* Rowtick fine-interval channel, top level
.subckt rowtick vdda vddd vss iref vrefp vrefn vcm clk event en rst_n start mode1 mode0
+ trim4 trim3 trim2 trim1 trim0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done no_event saturated

* analog core
xbias iref en_h trim4_h trim3_h trim2_h trim1_h trim0_h vg_src vref_s von vbn vbn_stop vdda vss bias
xamp vref_s ns vcg vbn iref vdda vss boost_amp
xcell vg_src vcg von charge chargeb top ns vdda vss charge_cell
xdac top lsb bot9_h bot8_h bot7_h bot6_h bot5_h bot4_h bot3_h bot2_h bot1_h bot0_h top_rst vrefp vrefn vdda vss cdac
xcmp top vcm clk cmp_en_h comp_h vdda vss comparator
xwin clk event arm_h sel_clk_h stop_en_h win_rst_h vbn_stop charge chargeb opened closed top_rst vdda vss window

* control logic at vddd
xlogic clk_l rst_n start mode1 mode0 comp_l closed_l arm sel_clk stop_en win_rst cmp_en
+ bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done no_event saturated vddd vss sar_ctrl

* down to vddd
xdn_clk clk clk_l vddd vdda vss level_down
xdn_comp comp_h comp_l vddd vdda vss level_down
xdn_closed closed closed_l vddd vdda vss level_down

* up to vdda
xup_en en en_h vddd vdda vss level_up
xup_t4 trim4 trim4_h vddd vdda vss level_up
xup_t3 trim3 trim3_h vddd vdda vss level_up
xup_t2 trim2 trim2_h vddd vdda vss level_up
xup_t1 trim1 trim1_h vddd vdda vss level_up
xup_t0 trim0 trim0_h vddd vdda vss level_up
xup_arm arm arm_h vddd vdda vss level_up
xup_sel sel_clk sel_clk_h vddd vdda vss level_up
xup_stop stop_en stop_en_h vddd vdda vss level_up
xup_wrst win_rst win_rst_h vddd vdda vss level_up
xup_cmp cmp_en cmp_en_h vddd vdda vss level_up
xup_b9 bot9 bot9_h vddd vdda vss level_up
xup_b8 bot8 bot8_h vddd vdda vss level_up
xup_b7 bot7 bot7_h vddd vdda vss level_up
xup_b6 bot6 bot6_h vddd vdda vss level_up
xup_b5 bot5 bot5_h vddd vdda vss level_up
xup_b4 bot4 bot4_h vddd vdda vss level_up
xup_b3 bot3 bot3_h vddd vdda vss level_up
xup_b2 bot2 bot2_h vddd vdda vss level_up
xup_b1 bot1 bot1_h vddd vdda vss level_up
xup_b0 bot0 bot0_h vddd vdda vss level_up

* estimated wire loads, removed net by net as blocks are drawn
cw_top top vss 50f
cw_lsb lsb vss 8f
cw_ns ns vss 20f
cw_vcg vcg vss 20f
cw_charge charge vss 15f
cw_chargeb chargeb vss 15f
cw_toprst top_rst vss 20f
cw_vcm vcm vss 20f
cw_clk clk vss 40f
cw_event event vss 20f
.ends rowtick
