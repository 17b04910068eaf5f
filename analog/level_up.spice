* Rowtick level shifter, vddd logic up to vdda
.subckt level_up in out vddd vdda vss

* input inverter at vddd
xi1 in_b in vddd vddd sg13_lv_pmos w=1.2u l=0.13u          ; input load under 10 fF
xi2 in_b in vss vss sg13_lv_nmos w=0.7u l=0.13u

* pull-downs with only vddd of gate drive
xn1 node_b in vss vss sg13_hv_nmos w=10u l=0.45u ng=2      ; beats the load at ss, -40 C, 1.08 V
xn2 node_t in_b vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* cross-coupled loads
xp1 node_b node_t vdda vdda sg13_hv_pmos w=0.8u l=0.6u     ; weak, still flips at vddd 0.95 V
xp2 node_t node_b vdda vdda sg13_hv_pmos w=0.8u l=0.6u

* output inverter
xo1 out node_b vdda vdda sg13_hv_pmos w=3u l=0.4u
xo2 out node_b vss vss sg13_hv_nmos w=1.5u l=0.45u
.ends level_up
