* Rowtick model: charge of each bit of the array, its top plate held at vcm
.option method=gear reltol=1e-4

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

* One bit every 10 ns from 5 ns, bit 9 first. The drivers slew, and bit 9
* takes about 4 ns to move its plate.
vb9 s9 0 pwl(0 0 5n 0 5.2n {vdd})
vb8 s8 0 pwl(0 0 15n 0 15.2n {vdd})
vb7 s7 0 pwl(0 0 25n 0 25.2n {vdd})
vb6 s6 0 pwl(0 0 35n 0 35.2n {vdd})
vb5 s5 0 pwl(0 0 45n 0 45.2n {vdd})
vb4 s4 0 pwl(0 0 55n 0 55.2n {vdd})
vb3 s3 0 pwl(0 0 65n 0 65.2n {vdd})
vb2 s2 0 pwl(0 0 75n 0 75.2n {vdd})
vb1 s1 0 pwl(0 0 85n 0 85.2n {vdd})
vb0 s0 0 pwl(0 0 95n 0 95.2n {vdd})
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

.tran 0.02n 105n
.control
run
wrdata array_weights i(vhold)
quit
.endc
.end
