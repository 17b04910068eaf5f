* Rowtick bias: reference, current trim, cell and amplifier bias levels
.subckt bias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda vss

* enable
xen_p en_b en vdda vdda sg13_hv_pmos w=1u l=0.4u
xen_n en_b en vss vss sg13_hv_nmos w=0.5u l=0.45u

* reference diode stack at vss
* The pin sits two gate drops above vss, never near vdda, so a finite source
* resistance on the pin costs a fixed share of iref and adds no supply term.
xref_cas iref iref vbn vss sg13_hv_nmos w=20u l=1u       ; cascode diode, pin is the cascode gate level
xref vbn vbn vss vss sg13_hv_nmos w=20u l=2u             ; gate area kept low, iref alone charges it at start-up
xref_off iref en_b vss vss sg13_hv_nmos w=2u l=0.45u     ; power-down clamp
xref_offb vbn en_b vss vss sg13_hv_nmos w=1u l=0.45u

* trim mirror, ratio 0.88 + code x 0.24/31
xfix ntf vbn vss vss sg13_hv_nmos w=17.6u l=2u           ; 0.88 of the reference
xfix_cas nsf iref ntf vss sg13_hv_nmos w=17.6u l=1u
xfix_sw nt en nsf vss sg13_hv_nmos w=4u l=0.45u
xb4 nt4 vbn vss vss sg13_hv_nmos w=2.477u l=2u           ; 16 steps of 0.774 %
xb4_cas ns4 iref nt4 vss sg13_hv_nmos w=2.477u l=1u
xb4_sw nt trim4 ns4 vss sg13_hv_nmos w=2u l=0.45u
xb3 nt3 vbn vss vss sg13_hv_nmos w=1.239u l=2u           ; 8 steps
xb3_cas ns3 iref nt3 vss sg13_hv_nmos w=1.239u l=1u
xb3_sw nt trim3 ns3 vss sg13_hv_nmos w=1u l=0.45u
xb2 nt2 vbn vss vss sg13_hv_nmos w=0.619u l=2u           ; 4 steps
xb2_cas ns2 iref nt2 vss sg13_hv_nmos w=0.619u l=1u
xb2_sw nt trim2 ns2 vss sg13_hv_nmos w=1u l=0.45u
xb1 nt1 vbn vss vss sg13_hv_nmos w=0.619u l=4u           ; 2 steps, L doubled to keep W off the minimum
xb1_cas ns1 iref nt1 vss sg13_hv_nmos w=0.619u l=2u
xb1_sw nt trim1 ns1 vss sg13_hv_nmos w=1u l=0.45u
xb0 nt0 vbn vss vss sg13_hv_nmos w=0.619u l=8u           ; 1 step, L four times
xb0_cas ns0 iref nt0 vss sg13_hv_nmos w=0.619u l=4u
xb0_sw nt trim0 ns0 vss sg13_hv_nmos w=1u l=0.45u

* wide-swing pmos reference, 1/15 of the cell source
xsrc_ref vref_s nt vdda vdda sg13_hv_pmos w=28u l=2u ng=2       ; cell source is 15 of these
xsrc_refc nt vcas_p vref_s vdda sg13_hv_pmos w=17u l=0.5u ng=2  ; cell cascode density
xsrc_off nt en vdda vdda sg13_hv_pmos w=1u l=0.4u               ; power-down pull-up

* cascode level for the reference, about vdda - 1.1 V
xcb vcas_p vcas_p vdda vdda sg13_hv_pmos w=2.2u l=2u        ; VSG sets vref_s about 0.3 V below vdda
xcb_n ncb vbn vss vss sg13_hv_nmos w=10u l=2u             ; 5 uA
xcb_nc vcas_p iref ncb vss sg13_hv_nmos w=10u l=1u

* source gate filter, bypassed for the first 300 ns after enable
xrf nt vg_src vss rppd w=0.5u l=30u                       ; about 16 kOhm
xcf vg_src vdda cap_cmim w=81.6u l=81.6u                  ; 10 pF, holds VSG against vdda
xbyp nt bypass_b vg_src vdda sg13_hv_pmos w=2u l=0.4u

* start-up boost: nine more reference branches at the same density while the
* bypass is on, so the 10 pF filter cap and the cell's gate charge in about 100 ns.
* The sink has no cascode on the pin, so its turn-off does not kick the reference.
xsu_p nsu nt vdda vdda sg13_hv_pmos w=252u l=2u ng=18
xsu_sw nt bypass_b nsu vdda sg13_hv_pmos w=2u l=0.4u
xsu_n nsun vbn vss vss sg13_hv_nmos w=192u l=2u ng=9      ; set by the start-up bench for the least settling time
xsu_nsw nt bypass nsun vss sg13_hv_nmos w=2u l=0.45u

* bypass timer: a long pmos and 0.5 pF delay en by about 300 ns
xtm_r tm vss en vdda sg13_hv_pmos w=0.5u l=24u             ; about 600 kOhm, no dc path from the bias
xtm_cap tm vss cap_cmim w=18u l=18u
xtm_i1p tm1 tm vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_i1n tm1 tm vss vss sg13_hv_nmos w=0.5u l=0.45u
xtm_i2p bypass_b tm1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_i2n bypass_b tm1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xtm_i3p bypass bypass_b vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_i3n bypass bypass_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* switch on-level replica: vdda - 0.55 V less one switch VSG
* von recovers from each window's gate charge with about 60 ns. A 30 ns
* recovery bent the charge law of the longer windows, and 110 ns left the
* next conversion starting 10 mV high.
xrx vdda nxr vss rppd w=3.4u l=140u                       ; 11 kOhm x 50 uA = 0.55 V below vdda
xrsw von von nxr nxr sg13_hv_pmos w=50u l=0.4u ng=4       ; switch density, body at source as in the cell
xrs_n nrs vbn vss vss sg13_hv_nmos w=100u l=2u ng=6       ; 50 uA, untrimmed
xrs_nc von iref nrs vss sg13_hv_nmos w=100u l=1u ng=6

* stop-path bias for the window, trimmed with the cell
xst_p nst nt vdda vdda sg13_hv_pmos w=28u l=2u ng=2
xst_pc vbn_stop vcas_p nst vdda sg13_hv_pmos w=17u l=0.5u ng=2
xst_n vbn_stop vbn_stop vss vss sg13_hv_nmos w=4u l=2u
.ends bias
