* Rowtick comparator input offset, a bisection on the top-plate level
.option method=gear reltol=1e-4
.param level=1.224

* The array's top plate is reset to the level under test through its own
* switch, with every bottom plate at vrefn, which carries that level here.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrefp_s 0 2.29
rrp vrefp_s vrefp 10
crp vrefp 0 100p
vrn vrefn_s 0 {level}
rrn vrefn_s vrefn 10
crn vrefn 0 100p
vcm vcm_s 0 1.224
rcm vcm_s vcm 1k
ccm vcm 0 10p

* clock and strobe enable through real source impedances
vclk clk_s 0 pulse(0 {vdd} 20n 0.2n 0.2n 15.425n 31.25n)
rclk clk_s clk 50
* The comparator is enabled 14 ns before its strobe, as after a window.
ven en_s 0 pwl(0 0 6n 0 6.2n {vdd})
ren en_s cmp_en 1k
vrst rst_s 0 pwl(0 {vdd} 4n {vdd} 4.2n 0)
rrst rst_s top_rst 50

xdac top lsb 0 0 0 0 0 0 0 0 0 0 top_rst vrefp vrefn vdda 0 cdac
xcmp top vcm clk cmp_en comp vdda 0 comparator
xdn comp comp_l vddd vdda 0 level_down
cw_top top 0 50f
cw_lsb lsb 0 8f
cw_vcm vcm 0 20f
cw_clk clk 0 40f
ccomp comp_l 0 10f

* The reset switch's release moves the top plate by a few mV, so the trip
* point is taken from the plate itself just before the strobe, not from the
* level. The release comes 16 ns before the strobe, at least as long as the
* preamplifier has to settle in a search. Each step is a fresh operating
* point and one strobe. The step moves vrn with alter, because a reset would
* parse the whole deck again.
.control
let low = 1.164
let high = 1.284
let low_top = 0
let high_top = 0
let decided_low = 0
let decided_high = 0
let step = 0
while step < 14
  let middle = (low + high) / 2
  alter vrn dc = $&middle
  tran 0.1n 34n
  meas tran plate find v(top) at=19.8n
  meas tran threshold find v(vcm) at=19.8n
  meas tran decision find v(comp) at=33n
  meas tran supply find v(vdda) at=33n
  let difference = plate - threshold
  let high_side = decision / supply
  set difference = "$&difference"
  set high_side = "$&high_side"
  setplot const
  destroy all
  if $high_side > 0.5
    let high = middle
    let high_top = $difference
    let decided_high = 1
  else
    let low = middle
    let low_top = $difference
    let decided_low = 1
  end
  let step = step + 1
end
let bracketed = decided_low * decided_high
let plate_offset_mv = 500 * (low_top + high_top)
let resolution_mv = 1000 * (high_top - low_top)
echo "bracketed = $&bracketed"
echo "plate_offset_mv = $&plate_offset_mv"
echo "resolution_mv = $&resolution_mv"
quit
.endc
.end
