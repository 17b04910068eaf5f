* Rowtick model: top-plate charge from reset to past the ramp's end, and the comparator's share at vcm
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrefp_s 0 2.29
rrp vrefp_s vrefp 10
crp vrefp 0 100p
vrn vrefn_s 0 0.45
rrn vrefn_s vrefn 10
crn vrefn 0 100p
vcm vcm_s 0 1.224
rcm vcm_s vcm 1k
ccm vcm 0 10p

* Clock low with the comparator disabled, as in the window: its input is
* off the plate, and joins it with the pair balanced on vcm at the search.
vclk clk 0 0
ven cmp_en 0 0
vrst rst_s 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rrst rst_s top_rst 50

* bottom plates at mid-scale, as in reset
vmsb b9 0 {vdd}
xdac top lsb b9 0 0 0 0 0 0 0 0 0 top_rst vrefp vrefn vdda 0 cdac
xcmp top vcm clk cmp_en comp vdda 0 comparator
xdn comp comp_l vddd vdda 0 level_down
ccomp comp_l 0 10f
cw_top top 0 50f
cw_lsb lsb 0 8f
cw_vcm vcm 0 20f
cw_clk clk 0 40f

* A second comparator is enabled at 20 ns with its input on a plate held at
* vcm, for the charge that it takes from the plate when it joins it for a
* search, and stepped 10 mV up at 150 ns for the capacitance it adds there.
vjoin join_s 0 pwl(0 1.224 150n 1.224 150.5n 1.234)
vjoin_sense join_s join 0
vjoin_en join_en 0 pwl(0 0 20n 0 20.2n {vdd})
xjoin join vcm clk join_en join_comp vdda 0 comparator
cjoin_comp join_comp 0 10f

* The plate is charged in steps of 100 fC, 1 ns of 100 uA every 4 ns, and
* read at the end of each pause. Under a steady current the bottom plates lag
* their drivers by tens of mV, which read as about 20 codes less charge to VCM.
iq 0 feed pulse(0 100u 15n 0.1n 0.1n 0.9n 4n 66)
vsense feed top 0

.tran 0.05n 280n
.control
run
wrdata array_charge i(vsense) v(top)
wrdata array_join i(vjoin_sense)
quit
.endc
.end
