* Rowtick level shifter, vdda down to vddd logic
.subckt level_down in out vddd vdda vss

* complementary drive at vdda
xa1 in_b in vdda vdda sg13_hv_pmos w=2u l=0.4u             ; drives the pull-down gate
xa2 in_b in vss vss sg13_hv_nmos w=1u l=0.45u              ; drives the pull-down gate
xt1 in_d vdda in vss sg13_hv_nmos w=1u l=0.45u             ; delay matched to the inverter
xt2 in_d vss in vdda sg13_hv_pmos w=2u l=0.4u              ; delay matched to the inverter

* Both output devices are nmos with the full vdda swing on their gates, so
* rise and fall track over corners and no thin oxide sees vdda.
xu vddd in_d out vss sg13_hv_nmos w=2u l=0.45u             ; rise close to fall
xd out in_b vss vss sg13_hv_nmos w=1u l=0.45u              ; rise close to fall
.ends level_down
