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
xddu_u gdump chargeb vdda vdda sg13_hv_pmos w=6u l=0.4u
xddu_d gdump charge von vdda sg13_hv_pmos w=24u l=0.4u
xcvon von vdda cap_cmim w=58u l=58u                          ; 5 pF, absorbs the gate charge of each edge
.ends charge_cell
