* Rowtick model: charge of each bit of the array, its top plate held at vcm
* The weights need a tighter tolerance than the other decks. At reltol=1e-4
* each bit's charge came out up to 0.1 LSB off, and the MSB transition 0.2 LSB
* narrow at tt.
.option method=gear reltol=1e-6

vdda vdda 0 {vdd}
vrp vrefp_s 0 2.29
rrp vrefp_s vrefp 10
crp vrefp 0 100p
vrn vrefn_s 0 0.45
rrn vrefn_s vrefn 10
crn vrefn 0 100p
vrst rst_s 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
rrst rst_s top_rst 50
vhold top 0 1.224

* One bit every 20 ns from 20 ns, bit 9 first. The reset fights vhold and
* lifts vrefn, which comes back with a time constant near 1 ns, and each
* driver settles about as fast. With bit 9 at 5 ns and 10 ns a bit, the
* reset's tail took 0.5 LSB from bit 9.
vb9 s9 0 pwl(0 0 20n 0 20.2n {vdd})
vb8 s8 0 pwl(0 0 40n 0 40.2n {vdd})
vb7 s7 0 pwl(0 0 60n 0 60.2n {vdd})
vb6 s6 0 pwl(0 0 80n 0 80.2n {vdd})
vb5 s5 0 pwl(0 0 100n 0 100.2n {vdd})
vb4 s4 0 pwl(0 0 120n 0 120.2n {vdd})
vb3 s3 0 pwl(0 0 140n 0 140.2n {vdd})
vb2 s2 0 pwl(0 0 160n 0 160.2n {vdd})
vb1 s1 0 pwl(0 0 180n 0 180.2n {vdd})
vb0 s0 0 pwl(0 0 200n 0 200.2n {vdd})
rb9 s9 b9 1k
rb8 s8 b8 1k
rb7 s7 b7 1k
rb6 s6 b6 1k
rb5 s5 b5 1k
rb4 s4 b4 1k
rb3 s3 b3 1k
rb2 s2 b2 1k
rb1 s1 b1 1k
rb0 s0 b0 1k

xdac top lsb b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 top_rst vrefp vrefn vdda 0 cdac
cw_lsb lsb 0 8f

.tran 0.02n 220n
.control
run
wrdata array_weights i(vhold)
quit
.endc
.end
