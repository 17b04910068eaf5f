* Rowtick noise estimate: window edges and the comparator's strobe
.param code=16
* The window's latch nodes float while it is held in reset, and a 1 TOhm
* shunt on every node keeps the operating point at every corner.
.option itl1=500 rshunt=1e12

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
vcm vcm 0 1.224

* comparator in one strobe, for its integration time
vtclk tclk_s 0 pulse(0 {vdd} 40n 0.2n 0.2n 15.425n 31.25n)
rtclk tclk_s tclk 50
vtinp tinp vcm 0.2m
* enabled 20 ns before the strobe, after the hold has taken vcm
vten ten 0 pwl(0 0 20n 0 20.2n {vdd})
xcmp_t tinp vcm tclk ten tout vdda 0 comparator
ctout tout 0 10f
* Its output latch holds either state while the strobe is low.
.nodeset v(xcmp_t.xlatch.q)=0 v(xcmp_t.xlatch.qb)={vdd}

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

.control
save v(wevent) v(xwin.event_in_start) v(xwin.event_start) v(xwin.xstart_mux.joint) v(xwin.xstart_mux.mid) v(xwin.start_clock) v(xwin.xstart.ckb) v(xwin.xstart.slave) v(wopened) v(wchargeb) v(wcharge) v(wclk) v(xwin.clk_in_stop) v(xwin.clk_stop) v(xwin.xstop_mux.joint) v(xwin.xstop_mux.mid) v(xwin.stop_mux) v(xwin.ramp) v(xwin.detect) v(xwin.stop_sharp) v(xwin.stop_clock) v(xwin.xstop.ckb) v(xwin.xstop.slave) v(wclosed) v(xwin.closedb) v(xcmp_t.strobe) v(xcmp_t.xlatch.dp) v(xcmp_t.xlatch.dn)
tran 20p 58n
wrdata window_edges.txt v(wevent) v(xwin.event_in_start) v(xwin.event_start) v(xwin.xstart_mux.joint) v(xwin.xstart_mux.mid) v(xwin.start_clock) v(xwin.xstart.ckb) v(xwin.xstart.slave) v(wopened) v(wchargeb) v(wcharge) v(wclk) v(xwin.clk_in_stop) v(xwin.clk_stop) v(xwin.xstop_mux.joint) v(xwin.xstop_mux.mid) v(xwin.stop_mux) v(xwin.ramp) v(xwin.detect) v(xwin.stop_sharp) v(xwin.stop_clock) v(xwin.xstop.ckb) v(xwin.xstop.slave) v(wclosed) v(xwin.closedb)
wrdata comparator_strobe.txt v(xcmp_t.strobe) v(xcmp_t.xlatch.dp) v(xcmp_t.xlatch.dn)
quit
.endc
.end
