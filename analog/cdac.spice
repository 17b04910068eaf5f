* Rowtick split capacitor DAC: 63 cap_cmim units of about 90 fF
.subckt cdac top lsb b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 top_rst vrefp vrefn vdda vss

* msb half, 16 8 4 2 1 units
xm9_1 top p9 cap_cmim w=7.7u l=7.7u
xm9_2 top p9 cap_cmim w=7.7u l=7.7u
xm9_3 top p9 cap_cmim w=7.7u l=7.7u
xm9_4 top p9 cap_cmim w=7.7u l=7.7u
xm9_5 top p9 cap_cmim w=7.7u l=7.7u
xm9_6 top p9 cap_cmim w=7.7u l=7.7u
xm9_7 top p9 cap_cmim w=7.7u l=7.7u
xm9_8 top p9 cap_cmim w=7.7u l=7.7u
xm9_9 top p9 cap_cmim w=7.7u l=7.7u
xm9_10 top p9 cap_cmim w=7.7u l=7.7u
xm9_11 top p9 cap_cmim w=7.7u l=7.7u
xm9_12 top p9 cap_cmim w=7.7u l=7.7u
xm9_13 top p9 cap_cmim w=7.7u l=7.7u
xm9_14 top p9 cap_cmim w=7.7u l=7.7u
xm9_15 top p9 cap_cmim w=7.7u l=7.7u
xm9_16 top p9 cap_cmim w=7.7u l=7.7u
xm8_1 top p8 cap_cmim w=7.7u l=7.7u
xm8_2 top p8 cap_cmim w=7.7u l=7.7u
xm8_3 top p8 cap_cmim w=7.7u l=7.7u
xm8_4 top p8 cap_cmim w=7.7u l=7.7u
xm8_5 top p8 cap_cmim w=7.7u l=7.7u
xm8_6 top p8 cap_cmim w=7.7u l=7.7u
xm8_7 top p8 cap_cmim w=7.7u l=7.7u
xm8_8 top p8 cap_cmim w=7.7u l=7.7u
xm7_1 top p7 cap_cmim w=7.7u l=7.7u
xm7_2 top p7 cap_cmim w=7.7u l=7.7u
xm7_3 top p7 cap_cmim w=7.7u l=7.7u
xm7_4 top p7 cap_cmim w=7.7u l=7.7u
xm6_1 top p6 cap_cmim w=7.7u l=7.7u
xm6_2 top p6 cap_cmim w=7.7u l=7.7u
xm5_1 top p5 cap_cmim w=7.7u l=7.7u

* bridge: one unit plus CpL/31, for about 11 fF on the lsb node
xbridge top lsb cap_cmim w=7.715u l=7.715u

* lsb half, 16 8 4 2 1 units, no dummy
xl4_1 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_2 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_3 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_4 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_5 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_6 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_7 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_8 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_9 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_10 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_11 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_12 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_13 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_14 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_15 lsb p4 cap_cmim w=7.7u l=7.7u
xl4_16 lsb p4 cap_cmim w=7.7u l=7.7u
xl3_1 lsb p3 cap_cmim w=7.7u l=7.7u
xl3_2 lsb p3 cap_cmim w=7.7u l=7.7u
xl3_3 lsb p3 cap_cmim w=7.7u l=7.7u
xl3_4 lsb p3 cap_cmim w=7.7u l=7.7u
xl3_5 lsb p3 cap_cmim w=7.7u l=7.7u
xl3_6 lsb p3 cap_cmim w=7.7u l=7.7u
xl3_7 lsb p3 cap_cmim w=7.7u l=7.7u
xl3_8 lsb p3 cap_cmim w=7.7u l=7.7u
xl2_1 lsb p2 cap_cmim w=7.7u l=7.7u
xl2_2 lsb p2 cap_cmim w=7.7u l=7.7u
xl2_3 lsb p2 cap_cmim w=7.7u l=7.7u
xl2_4 lsb p2 cap_cmim w=7.7u l=7.7u
xl1_1 lsb p1 cap_cmim w=7.7u l=7.7u
xl1_2 lsb p1 cap_cmim w=7.7u l=7.7u
xl0_1 lsb p0 cap_cmim w=7.7u l=7.7u

* top-plate resets to vrefn
xrst_top top top_rst vrefn vss sg13_hv_nmos w=4u l=0.45u      ; 3 pF settles in a few ns
xrst_lsb lsb top_rst vrefn vss sg13_hv_nmos w=1u l=0.45u      ; small, its junction is part of CpL

* Bottom-plate drivers between vrefp and vrefn, sized by weight, each with an
* input inverter a quarter of its size. The plates must settle within the
* comparator's short after the slowest logic edge at ss and -40 C.
xd9 p9 b9 vrefp vrefn vdda vss cdac_driver wn=16u wp=32u wni=4u wpi=8u
xd8 p8 b8 vrefp vrefn vdda vss cdac_driver wn=8u wp=16u wni=2u wpi=4u
xd7 p7 b7 vrefp vrefn vdda vss cdac_driver wn=4u wp=8u wni=1u wpi=2u
xd6 p6 b6 vrefp vrefn vdda vss cdac_driver wn=2u wp=4u wni=0.5u wpi=1u
xd5 p5 b5 vrefp vrefn vdda vss cdac_driver wn=1u wp=2u wni=0.5u wpi=1u
xd4 p4 b4 vrefp vrefn vdda vss cdac_driver wn=16u wp=32u wni=4u wpi=8u
xd3 p3 b3 vrefp vrefn vdda vss cdac_driver wn=8u wp=16u wni=2u wpi=4u
xd2 p2 b2 vrefp vrefn vdda vss cdac_driver wn=4u wp=8u wni=1u wpi=2u
xd1 p1 b1 vrefp vrefn vdda vss cdac_driver wn=2u wp=4u wni=0.5u wpi=1u
xd0 p0 b0 vrefp vrefn vdda vss cdac_driver wn=1u wp=2u wni=0.5u wpi=1u
.ends cdac

* one bit: bit high puts the plate at vrefp
.subckt cdac_driver plate bit vrefp vrefn vdda vss wn=1u wp=2u wni=0.5u wpi=1u
xi_p bitb bit vdda vdda sg13_hv_pmos w={wpi} l=0.4u
xi_n bitb bit vss vss sg13_hv_nmos w={wni} l=0.45u
xo_p plate bitb vrefp vdda sg13_hv_pmos w={wp} l=0.4u
xo_n plate bitb vrefn vss sg13_hv_nmos w={wn} l=0.45u
.ends cdac_driver
