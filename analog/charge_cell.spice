* Rowtick switched charging cell
.subckt charge_cell vg_src vcg von charge chargeb top ns vdda vss

* source and gain-boosted cascode
xsrc ns vg_src vdda vdda sg13_hv_pmos w=420u l=2u ng=30       ; 15 x bias reference, VSD 0.3 V at 168 uA
xcas nx vcg ns ns sg13_hv_pmos w=255u l=0.5u ng=15           ; Vov 0.15 V at 168 uA, body at source

* one large switch and the dump branch, both saturated at von
xsw top gsw nx nx sg13_hv_pmos w=150u l=0.4u ng=10           ; VSD 0.15 V at the 2.2 V ramp end
xdump nd gdump nx nx sg13_hv_pmos w=150u l=0.4u ng=10        ; twin of the switch, so nx holds still
xdrain nd vdda vss vss sg13_hv_nmos w=0.5u l=0.45u           ; minimum size, drains the dump branch

* switch drivers between vdda and von
* The pull-downs are pmos pass devices: an nmos with its source at von would
* lose most of its drive to the body effect and turn the switch on slowly.
xdsw_u gsw charge vdda vdda sg13_hv_pmos w=6u l=0.4u
xdsw_d gsw chargeb von vdda sg13_hv_pmos w=24u l=0.4u
xddu_u gdump chargeb vdda vdda sg13_hv_pmos w=12u l=0.4u      ; half, the dump lets go before nx overshoots
xddu_d gdump charge von vdda sg13_hv_pmos w=24u l=0.4u

* opening-edge charge return
* The switch gate dumps its charge into von as the window opens, and nx, one
* switch VSG above von, follows it and takes charge from the top plate for
* the next nanoseconds. A local edge falling at the same moment takes about half of
* it back out of von. The rest is left on purpose: with the whole charge
* returned, the switch's own overshoot was no longer offset and the zero
* window read 0.9 LSB low at ss_hot.
xret_p ret charge vdda vdda sg13_hv_pmos w=2u l=0.4u
xret_n ret charge vss vss sg13_hv_nmos w=1u l=0.45u
xret von ret cap_cmim w=5.5u l=5.5u                          ; 46 fF, about a third of the switch gate charge
xcvon von vdda cap_cmim w=58u l=58u                          ; 5 pF, absorbs the gate charge of each edge
.ends charge_cell
