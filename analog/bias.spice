* Rowtick bias: reference, current trim, cell and amplifier bias levels
.subckt bias iref en trim4 trim3 trim2 trim1 trim0 vg_src vref_s von vbn vbn_stop vdda vss

* enable
xen_p en_b en vdda vdda sg13_hv_pmos w=1u l=0.4u
xen_n en_b en vss vss sg13_hv_nmos w=0.5u l=0.45u

* reference diode stack at vss
* The pin sits two gate drops above vss, never near vdda, so a finite source
* resistance on the pin costs a fixed share of iref and adds no supply term.
xref_cas iref iref vbn vss sg13_hv_nmos w=20u l=1u       ; cascode diode, pin is the cascode gate level
xref vbn vbn vss vss sg13_hv_nmos w=35u l=4u             ; twice the length for matching, width for the level of a 20/2 um diode
xref_off iref en_b vss vss sg13_hv_nmos w=2u l=0.45u     ; power-down clamp
xref_offb vbn en_b vss vss sg13_hv_nmos w=1u l=0.45u

* trim mirror, ratio 2 x (0.88 + code x 0.24/31)
* Every mirror device is 4 um long against 2 um in the other vbn copies, and
* the widths are set so vbn stays where a 20/2 um diode puts it: the same W/L
* at 4 um sits 13 mV lower and took about 14 % from the other copies.
xfix ntf vbn vss vss sg13_hv_nmos w=61.98u l=4u         ; 1.76 of the reference, width for the trim law's 0.88 at tt
xfix_cas nsf iref ntf vss sg13_hv_nmos w=35.42u l=1u
xfix_sw nt en nsf vss sg13_hv_nmos w=4u l=0.45u
xb4 nt4 vbn vss vss sg13_hv_nmos w=8.727u l=4u          ; 16 steps, width for an even step from code 15 to 16 at tt
xb4_cas ns4 iref nt4 vss sg13_hv_nmos w=4.718u l=1u
xb4_sw nt trim4 ns4 vss sg13_hv_nmos w=2u l=0.45u
xb3 nt3 vbn vss vss sg13_hv_nmos w=4.439u l=4u           ; 8 steps
xb3_cas ns3 iref nt3 vss sg13_hv_nmos w=2.132u l=1u
xb3_sw nt trim3 ns3 vss sg13_hv_nmos w=1u l=0.45u
xb2 nt2 vbn vss vss sg13_hv_nmos w=2.268u l=4u          ; 4 steps, 4 % over twice bit 1 for an even step from code 3 to 4
xb2_cas ns2 iref nt2 vss sg13_hv_nmos w=1.089u l=1u
xb2_sw nt trim2 ns2 vss sg13_hv_nmos w=1u l=0.45u
xb1 nt1 vbn vss vss sg13_hv_nmos w=2.176u l=8u          ; 2 steps, L doubled to keep W off the minimum
xb1_cas ns1 iref nt1 vss sg13_hv_nmos w=1.045u l=2u
xb1_sw nt trim1 ns1 vss sg13_hv_nmos w=1u l=0.45u
xb0 nt0 vbn vss vss sg13_hv_nmos w=2.176u l=16u         ; 1 step, L four times
xb0_cas ns0 iref nt0 vss sg13_hv_nmos w=1.045u l=4u
xb0_sw nt trim0 ns0 vss sg13_hv_nmos w=1u l=0.45u

* wide-swing pmos reference, 2/15 of the cell source
xsrc_ref vref_s nt vdda vdda sg13_hv_pmos w=56u l=2u ng=4       ; cell source is 7.5 of these, 2 um as in the cell
xsrc_refc nt vcas_p vref_s vdda sg13_hv_pmos w=34u l=0.5u ng=4  ; cell cascode density
xsrc_off nt en vdda vdda sg13_hv_pmos w=1u l=0.4u               ; power-down pull-up

* cascode level for the reference, about vdda - 1.1 V
xcb vcas_p vcas_p vdda vdda sg13_hv_pmos w=2.2u l=2u        ; VSG sets vref_s about 0.3 V below vdda
xcb_n ncb vbn vss vss sg13_hv_nmos w=10u l=2u             ; 5 uA
xcb_nc vcas_p iref ncb vss sg13_hv_nmos w=10u l=1u

* source gate filter, bypassed until the start-up branch lets go
xrf nt vg_src vss rppd w=0.5u l=30u                       ; about 16 kOhm
xcf vg_src vdda cap_cmim w=81.6u l=81.6u                  ; 10 pF, holds VSG against vdda
xcnt nt vdda cap_cmim w=41u l=41u                         ; 2.5 pF, a pole near 3 MHz on the reference ahead of the filter
* The bypass leaves a step on vg_src as it opens, and a half-size dummy
* switched the other way takes most of it back.
xbyp nbst bypass_b vg_src vdda sg13_hv_pmos w=6u l=0.4u   ; about 1 kOhm, vg_src follows the boosted diode within 50 ns
xbyp_d vg_src bypass vg_src vdda sg13_hv_pmos w=3u l=0.4u

* start-up branch: 4.5 more reference diodes on their own node, and a
* sink that copies the trim mirror 4.5 times over, so the boosted diode sits
* at the density of the reference at every trim code. It is cut off at nbst,
* which leaves nt and vg_src where they are. The sink gates are parted from
* vbn and iref before they are pulled down, so neither pin is kicked.
xsu_p nbst nbst vdda vdda sg13_hv_pmos w=252u l=2u ng=18  ; 4.5 reference diodes at the same density
xsu_sw nt bypass_b nbst vdda sg13_hv_pmos w=4u l=0.4u     ; carries only the difference of the two densities
xsu_n nsuc gsu vss vss sg13_hv_nmos w=281.4u l=4u ng=9    ; 4.54 times the fixed branch, the ratio the start-up bench set on the old mirror
xsu_b4 nsb4 gsu vss vss sg13_hv_nmos w=39.62u l=4u ng=9    ; fingers half as wide as the branch they copy, 1.3 um at the least
xsu_b4sw nsuc trim4 nsb4 vss sg13_hv_nmos w=4u l=0.45u
xsu_b3 nsb3 gsu vss vss sg13_hv_nmos w=20.15u l=4u ng=9
xsu_b3sw nsuc trim3 nsb3 vss sg13_hv_nmos w=2u l=0.45u
xsu_b2 nsb2 gsu vss vss sg13_hv_nmos w=10.3u l=4u ng=9
xsu_b2sw nsuc trim2 nsb2 vss sg13_hv_nmos w=1u l=0.45u
xsu_b1 nsb1 gsu vss vss sg13_hv_nmos w=9.875u l=8u ng=9
xsu_b1sw nsuc trim1 nsb1 vss sg13_hv_nmos w=1u l=0.45u
xsu_b0 nsb0 gsu vss vss sg13_hv_nmos w=9.875u l=16u ng=9
xsu_b0sw nsuc trim0 nsb0 vss sg13_hv_nmos w=1u l=0.45u
xsu_nc nbst gsc nsuc vss sg13_hv_nmos w=90u l=0.5u ng=9   ; holds the sink drains near those of the trim mirror
xsu_g vbn bypass gsu vss sg13_hv_nmos w=1u l=0.45u        ; minimum, for the least charge into vbn and iref
xsu_gc iref bypass gsc vss sg13_hv_nmos w=1u l=0.45u
xsu_off gsu boost_off vss vss sg13_hv_nmos w=1u l=0.45u
xsu_offc gsc boost_off vss vss sg13_hv_nmos w=1u l=0.45u
xsu_up nbst bypass vdda vdda sg13_hv_pmos w=1u l=0.4u     ; parks nbst at vdda, which gives it a dc level

* bypass timer: a copy of the reference sink discharges tm, so the delay
* starts once the bias is up. tm ends low, where gmin also pulls it: a timer
* that ended high lost the operating point at ss_cold.
xtm_src tm vbn vss vss sg13_hv_nmos w=2u l=1u             ; about 2 uA, small gate area on vbn
xtm_rst tm en vdda vdda sg13_hv_pmos w=4u l=0.4u          ; charges tm within 5 ns while en is low
xtm_cap tm vss cap_cmim w=22u l=22u                       ; 0.73 pF, release about 0.7 to 0.8 us after enable
xtm_i1p tm1 tm vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_i1n tm1 tm vss vss sg13_hv_nmos w=0.5u l=0.45u
xtm_iap tm2 tm1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_ian tm2 tm1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xtm_i2p bypass_b tm2 vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_i2n bypass_b tm2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xtm_i3p bypass bypass_b vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_i3n bypass bypass_b vss vss sg13_hv_nmos w=0.5u l=0.45u
* two more stages, so the sink gates are parted before they are pulled down
xtm_i4p tm4 bypass vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_i4n tm4 bypass vss vss sg13_hv_nmos w=0.5u l=0.45u
xtm_i5p tm5 tm4 vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_i5n tm5 tm4 vss vss sg13_hv_nmos w=0.5u l=0.45u
xtm_i6p boost_off tm5 vdda vdda sg13_hv_pmos w=1u l=0.4u
xtm_i6n boost_off tm5 vss vss sg13_hv_nmos w=0.5u l=0.45u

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
