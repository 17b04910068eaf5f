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
xdsw_u gsw su vdda vdda sg13_hv_pmos w=6u l=0.4u
xdsw_d gsw sd von vdda sg13_hv_pmos w=24u l=0.4u
xddu_u gdump du vdda vdda sg13_hv_pmos w=12u l=0.4u      ; half, the dump lets go before nx overshoots
xddu_d gdump dd von vdda sg13_hv_pmos w=24u l=0.4u

* break-before-make for each gate
* chargeb leads charge by a gate delay in the window, so a gate driven
* straight from the pair had its pull-up and its pull-down to von on together
* for that delay, and the crowbar current lifted von at both edges. Each
* pull-down now waits for its own pull-up's drive to turn off, and the
* other way round, so both gates move together one NAND delay after charge.
xsu_a su chargeb sux vss sg13_hv_nmos w=2u l=0.45u           ; two in series, drives 6 um of gate
xsu_b sux sd vss vss sg13_hv_nmos w=2u l=0.45u
xsu_c su chargeb vdda vdda sg13_hv_pmos w=2u l=0.4u
xsu_d su sd vdda vdda sg13_hv_pmos w=2u l=0.4u
xsd_a sd charge sdx vss sg13_hv_nmos w=6u l=0.45u            ; two in series, drives 24 um of gate and the return
xsd_b sdx su vss vss sg13_hv_nmos w=6u l=0.45u
xsd_c sd charge vdda vdda sg13_hv_pmos w=4u l=0.4u
xsd_d sd su vdda vdda sg13_hv_pmos w=4u l=0.4u
xdu_a du charge dux vss sg13_hv_nmos w=3u l=0.45u            ; two in series, drives 12 um of gate
xdu_b dux dd vss vss sg13_hv_nmos w=3u l=0.45u
xdu_c du charge vdda vdda sg13_hv_pmos w=2u l=0.4u
xdu_d du dd vdda vdda sg13_hv_pmos w=2u l=0.4u
xdd_a dd chargeb ddx vss sg13_hv_nmos w=6u l=0.45u           ; two in series, drives 24 um of gate
xdd_b ddx du vss vss sg13_hv_nmos w=6u l=0.45u
xdd_c dd chargeb vdda vdda sg13_hv_pmos w=4u l=0.4u
xdd_d dd du vdda vdda sg13_hv_pmos w=4u l=0.4u

* opening-edge charge return
* The switch gate dumps its charge into von as the window opens, and nx, one
* switch VSG above von, follows it and takes charge from the top plate for
* the next nanoseconds. The pull-down's own drive falls at the same moment
* and takes part of it back out of von through a small capacitor.
xret von sd cap_cmim w=5.5u l=5.5u                           ; 46 fF, about a third of the switch gate charge
xcvon von vdda cap_cmim w=58u l=58u                          ; 5 pF, absorbs the gate charge of each edge
.ends charge_cell
