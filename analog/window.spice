* Rowtick charge window

.subckt window_inv a y vdda vss wn=1u wp=2.5u
Xn y a vss vss sg13_hv_nmos w={wn} l=0.45u
Xp y a vdda vdda sg13_hv_pmos w={wp} l=0.4u $ about equal edges against the nmos
.ends

.subckt window_nand a b y vdda vss wn=2u wp=2.5u
Xna y a stack vss sg13_hv_nmos w={wn} l=0.45u $ two in series
Xnb stack b vss vss sg13_hv_nmos w={wn} l=0.45u
Xpa y a vdda vdda sg13_hv_pmos w={wp} l=0.4u
Xpb y b vdda vdda sg13_hv_pmos w={wp} l=0.4u
.ends

* input b sits on the supply side
.subckt window_nor a b y vdda vss wn=1u wp=5u
Xna y a vss vss sg13_hv_nmos w={wn} l=0.45u
Xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u
Xpa y a stack vdda sg13_hv_pmos w={wp} l=0.4u $ two in series, sets the rising q edge
Xpb stack b vdda vdda sg13_hv_pmos w={wp} l=0.4u
.ends

.subckt window_tg a y on onb vdda vss wn=1u wp=2.5u
Xn a on y vss sg13_hv_nmos w={wn} l=0.45u
Xp a onb y vdda sg13_hv_pmos w={wp} l=0.4u
.ends

* selects a while sel is high
.subckt window_mux a b sel selb y vdda vss
Xa a joint sel selb vdda vss window_tg
Xb b joint selb sel vdda vss window_tg
Xi1 joint mid vdda vss window_inv
Xi2 mid y vdda vss window_inv wn=2u wp=5u $ drives a flop clock
.ends

* Rising-edge flip-flop. Reset clears both latches, so q stays low when reset
* is released with ck high.
.subckt window_flop d ck rst rstb q vdda vss
Xck ck ckb vdda vss window_inv

* master, open while ck is low
Xmi d master ckb ck vdda vss window_tg
Xmn master rstb held vdda vss window_nand
Xmf held master_fb vdda vss window_inv wn=0.5u wp=0.8u $ weak keeper
Xmk master_fb master ck ckb vdda vss window_tg wn=0.5u wp=0.8u $ weak keeper

* slave, open while ck is high
Xsi held slave ck ckb vdda vss window_tg
Xsn slave rst q vdda vss window_nor
Xsf q slave_fb vdda vss window_inv wn=0.5u wp=0.8u $ weak keeper
Xsk slave_fb slave ckb ck vdda vss window_tg wn=0.5u wp=0.8u $ weak keeper
.ends

.subckt window clk event arm sel_clk stop_en win_rst vbn_stop charge chargeb opened closed top_rst vdda vss

* input buffers
* Each pin feeds one buffer per multiplexer. A shared first stage lets the
* start selection load the stop path and shifts it by 2 ps between modes.
* The clock buffers are NANDs held low by clock_on whenever no window can open,
* which leaves the latches and the tracking stage still through the search and
* in idle. The event buffers are the same NAND with the gate input tied high,
* so the legs match. The event needs no gate, because the start latch takes it
* only while armed.
Xclock_off win_rstb closed_low clock_off vdda vss window_nand wn=0.5u wp=0.6u
Xclock_on clock_off clock_on vdda vss window_inv
Xclk_in_start clk clock_on clk_in_start vdda vss window_nand wn=1.4u wp=2u $ small pin load, pin next to the output
Xclk_start clk_in_start clk_start vdda vss window_inv
Xclk_in_stop clk clock_on clk_in_stop vdda vss window_nand wn=1.4u wp=2u $ small pin load, pin next to the output
Xclk_stop clk_in_stop clk_stop vdda vss window_inv
Xevent_in_start event vdda event_in_start vdda vss window_nand wn=1.4u wp=2u $ twin of the clock leg
Xevent_start event_in_start event_start vdda vss window_inv
Xevent_in_dummy event vdda event_in_dummy vdda vss window_nand wn=1.4u wp=2u $ twin of the clock leg
Xevent_dummy event_in_dummy event_dummy vdda vss window_inv

* start and dummy multiplexers
* Both select phases come from equal inverters. With one phase taken straight
* from the pin, the clock and event legs differed by 2.4 ps.
Xselect_b sel_clk select_b vdda vss window_inv
Xselect select_b select vdda vss window_inv
Xstart_mux clk_start event_start select select_b start_clock vdda vss window_mux
Xstop_mux clk_stop event_dummy vdda vss stop_mux vdda vss window_mux

* tracking stage
* The switch sits above the source. Below it, the source channel charge kicked
* vbn_stop by 40 mV and lifted the ramp by 0.2 V at every edge.
Xpull ramp stop_mux vdda vdda sg13_hv_pmos w=1u l=0.4u $ ramp back at vdda within 3 ns
Xswitch ramp stop_mux tail vss sg13_hv_nmos w=2u l=0.45u $ small, its source shares charge with the ramp
Xsource tail vbn_stop vss vss sg13_hv_nmos w=28u l=2u ng=7 $ seven bias diode units, 70 uA sets the excess
Xramp_cap ramp vdda cap_cmim w=7u l=7u $ 75 fF, dominates the ramp parasitics
Xbias_cap vbn_stop vss cap_cmim w=26u l=26u $ 1 pF against the source gate kick
Xdetect_p detect ramp vdda vdda sg13_hv_pmos w=4u l=0.4u $ trips near 0.9 V below vdda
Xdetect_n detect ramp vss vss sg13_hv_nmos w=0.3u l=2u $ weak, keeps the trip point high
Xsharpen detect stop_sharp vdda vss window_inv
Xstop_drive stop_sharp stop_clock vdda vss window_inv wn=2u wp=5u $ same flop clock drive as the multiplexer

* start and stop latches
Xrst win_rst win_rstb vdda vss window_inv
Xstart arm start_clock win_rst win_rstb opened vdda vss window_flop
* Opened must load the same whatever stop_en is. A NAND of opened and stop_en
* moved the opening edge by 5.5 ps between zero and full modes.
Xopened_b opened opened_b vdda vss window_inv
Xstop_en_b stop_en stop_en_b vdda vss window_inv
Xstop_d opened_b stop_en_b stop_d vdda vss window_nor
Xstop stop_d stop_clock win_rst win_rstb closed vdda vss window_flop

* clock gate taps
* The gate reads closed through a minimum inverter, and opened carries an
* equal one, so both window edges see the same added load. A full-size gate
* input on closed alone lengthened every window by 42 ps.
Xclosed_tap closed closed_tap vdda vss window_inv wn=0.3u wp=0.6u
Xopened_tap opened opened_tap vdda vss window_inv wn=0.3u wp=0.6u

* The gate takes closed through a latch that is open only while clk is low.
* Read straight, a closed left metastable by an event in the stop latch's
* setup time could toggle the gate inside the same clock high and pass a
* second stop edge. Through the latch the gate can only change in the low
* phase, after half a period to resolve.
Xgate_clkb clk gate_clkb vdda vss window_inv wn=0.3u wp=0.6u $ minimum load on the clock pin
Xgate_pass closed_tap closed_low gate_clkb clk vdda vss window_tg wn=0.3u wp=0.6u
Xgate_fb closed_low gate_fb vdda vss window_inv wn=0.3u wp=0.6u
Xgate_keep gate_fb gate_back vdda vss window_inv wn=0.3u wp=0.6u
Xgate_hold gate_back closed_low clk gate_clkb vdda vss window_tg wn=0.3u wp=0.6u $ keeper, closed while clk is low

* outputs
Xclosedb closed closedb vdda vss window_inv
Xchargeb opened closedb chargeb vdda vss window_nand wn=3u wp=4u $ 30 fF and the charge inverter
Xcharge chargeb charge vdda vss window_inv wn=1.5u wp=4u $ 30 fF of switch driver
Xtop_rst opened top_rst vdda vss window_inv wn=2u wp=5u $ 60 fF of reset gates
.ends
