* Rowtick comparator, preamplifier and StrongARM latch with SR output latch
.subckt comparator inp inn clk cmp_en out vdda vss

* strobe = clk and cmp_en
xsa1 nstrobe clk vdda vdda sg13_hv_pmos w=1u l=0.4u              ; small, one inverter and two gates
xsa2 nstrobe cmp_en vdda vdda sg13_hv_pmos w=1u l=0.4u           ; small, one inverter and two gates
xsa3 nstrobe clk nand_mid vss sg13_hv_nmos w=1u l=0.45u          ; small, one inverter and two gates
xsa4 nand_mid cmp_en vss vss sg13_hv_nmos w=1u l=0.45u           ; small, one inverter and two gates
xsb1 strobe nstrobe vdda vdda sg13_hv_pmos w=4u l=0.4u           ; tail switch and four reset devices
xsb2 strobe nstrobe vss vss sg13_hv_nmos w=2u l=0.45u            ; same edge rate falling

* The preamplifier's outputs are shorted from each falling strobe edge until
* 5.6 to 11.1 ns later over the corners, while the array switches its next bit,
* and in the same way from the park until the plate has joined the input. Each
* decision then starts from a balanced preamplifier, with nothing left of
* the previous decision or of the join, which its slow output pole could not
* forget in time.
xbu1 busy nstrobe vdda vdda sg13_hv_pmos w=1u l=0.4u             ; busy = strobe or park, drives the delay
xbu2 busy park_b vdda vdda sg13_hv_pmos w=1u l=0.4u              ; busy = strobe or park, drives the delay
xbu3 busy nstrobe bu_mid vss sg13_hv_nmos w=1u l=0.45u           ; busy = strobe or park, drives the delay
xbu4 bu_mid park_b vss vss sg13_hv_nmos w=1u l=0.45u             ; busy = strobe or park, drives the delay
xbu5 idle busy vdda vdda sg13_hv_pmos w=1u l=0.4u                ; one gate
xbu6 idle busy vss vss sg13_hv_nmos w=0.5u l=0.45u               ; one gate

* The delay's cap is filled at once while busy, so the short after a strobe
* and after a long park end alike, whatever the clock's duty.
xdlc late_rc idle vdda vdda sg13_hv_pmos w=1u l=0.4u             ; fills 118 fF within 0.5 ns
xrdl busy late_rc vss rhigh w=0.5u l=20.5u                       ; 61 kOhm, with the cap 7 ns from full to the switching point at tt
xcdl late_rc vss cap_cmim w=8.8u l=8.8u                          ; 118 fF
xdl1 late_b late_rc vdda vdda sg13_hv_pmos w=1u l=0.4u           ; minimum, light load on the delay
xdl2 late_b late_rc vss vss sg13_hv_nmos w=0.5u l=0.45u          ; minimum, light load on the delay
xdl3 late late_b vdda vdda sg13_hv_pmos w=1u l=0.4u              ; drives one gate
xdl4 late late_b vss vss sg13_hv_nmos w=0.5u l=0.45u             ; drives one gate
xeq1 eqb nstrobe vdda vdda sg13_hv_pmos w=1u l=0.4u              ; drives one switch gate
xeq2 eqb late vdda vdda sg13_hv_pmos w=1u l=0.4u                 ; drives one switch gate
xeq3 eqb nstrobe eq_mid vss sg13_hv_nmos w=1u l=0.45u            ; drives one switch gate
xeq4 eq_mid late vss vss sg13_hv_nmos w=1u l=0.45u               ; drives one switch gate

* Between searches the preamplifier's plate input is parked on vcm and
* vcm is sampled onto a hold capacitor, both with the pair balanced. When
* cmp_en rises the hold lets go and the plate is switched onto the input.
* Neither input then has a resistive path, so the charge that the pair's
* gates take or give back during a large step returns as the step settles,
* and every decision sees the same threshold. The plate also sees no input
* device while the window charges it.
xed1 en_b cmp_en vdda vdda sg13_hv_pmos w=1u l=0.4u              ; one inverter and a cap
xed2 en_b cmp_en vss vss sg13_hv_nmos w=0.5u l=0.45u             ; one inverter and a cap
xed3 en_d en_b vdda vdda sg13_hv_pmos w=1u l=0.4u                ; two gates and the cap
xed4 en_d en_b vss vss sg13_hv_nmos w=0.5u l=0.45u               ; two gates and the cap
xced en_d vss cap_cmim w=4u l=4u                                 ; 24 fF, about 0.5 ns of break before make

* conn = cmp_en and en_d
xcn1 conn_b cmp_en vdda vdda sg13_hv_pmos w=1u l=0.4u            ; drives two switch gates
xcn2 conn_b en_d vdda vdda sg13_hv_pmos w=1u l=0.4u              ; drives two switch gates
xcn3 conn_b cmp_en cn_mid vss sg13_hv_nmos w=1u l=0.45u          ; drives two switch gates
xcn4 cn_mid en_d vss vss sg13_hv_nmos w=1u l=0.45u               ; drives two switch gates
xcn5 conn conn_b vdda vdda sg13_hv_pmos w=2u l=0.4u              ; drives the input switch
xcn6 conn conn_b vss vss sg13_hv_nmos w=1u l=0.45u               ; drives the input switch

* park = neither cmp_en nor en_d
xpk1 pk_mid cmp_en vdda vdda sg13_hv_pmos w=2u l=0.4u            ; stacked pair, twice the single
xpk2 park en_d pk_mid vdda sg13_hv_pmos w=2u l=0.4u              ; stacked pair, twice the single
xpk3 park cmp_en vss vss sg13_hv_nmos w=0.5u l=0.45u             ; minimum
xpk4 park en_d vss vss sg13_hv_nmos w=0.5u l=0.45u               ; minimum
xpk5 park_b park vdda vdda sg13_hv_pmos w=2u l=0.4u              ; drives two switch gates and the delay
xpk6 park_b park vss vss sg13_hv_nmos w=1u l=0.45u               ; drives two switch gates and the delay

* plate onto the preamplifier during the search
xsi1 inp conn pin vss sg13_hv_nmos w=2u l=0.45u                  ; under 2 kOhm with the pmos, to 0.3 pF of input
xsi2 inp conn_b pin vdda sg13_hv_pmos w=4u l=0.4u                ; under 2 kOhm with the nmos, to 0.3 pF of input

* input parked on vcm, vcm held for the search
xsp1 pin park inn vss sg13_hv_nmos w=1u l=0.45u                  ; settles 0.3 pF between searches
xsp2 pin park_b inn vdda sg13_hv_pmos w=2u l=0.4u                ; settles 0.3 pF between searches
xsh1 hold park inn vss sg13_hv_nmos w=1u l=0.45u                 ; small, a fixed charge on the hold
xsh2 hold park_b inn vdda sg13_hv_pmos w=2u l=0.4u               ; small, a fixed charge on the hold
xch hold vss cap_cmim w=45u l=45u                                ; 3.0 pF, about the plate at vcm

* An empty unit joins the plate with the input and holds one unit's charge
* at vcm from then on, 21 codes that an input device on the plate used to
* take while the window charged it. It keeps the zero code mid-range at
* every corner, since it tracks the array's units.
xcx offset vss cap_cmim w=7.7u l=7.7u                            ; one array unit
xsx1 offset park vss vss sg13_hv_nmos w=0.5u l=0.45u             ; empties it between searches
xsx2 offset conn pin vss sg13_hv_nmos w=1u l=0.45u               ; joins it in a few ns
xsx3 offset conn_b pin vdda sg13_hv_pmos w=2u l=0.4u             ; joins it in a few ns

* preamplifier and latch
xpre pin hold eqb op om vdda vss comparator_preamp
xlatch op om strobe out vdda vss comparator_latch
.ends comparator

* Preamplifier, from the comparator's inputs to the latch's, op rising with inp
.subckt comparator_preamp inp inn eqb op om vdda vss

* preamplifier bias, about 2.8 uA at 3.3 V through the stack
xrpb vdda ncas vss rhigh w=0.5u l=160u                           ; 470 kOhm sets the reference
xnc ncas ncas nbias vss sg13_hv_nmos w=1u l=4u                   ; weak diode lifts the cascode gate to about 2.0 V
xnb nbias nbias vss vss sg13_hv_nmos w=2u l=2u                   ; reference for the tail and the bleeds
xcnb nbias vss cap_cmim w=8u l=8u                                ; 96 fF holds the tail through the strobes
xcnc ncas vss cap_cmim w=8u l=8u                                 ; 96 fF holds the cascodes through the strobes

* The preamplifier stays on between conversions, so its pair is balanced on
* vcm when the hold lets go. At ss and -40 C half this tail left a 0.4 LSB
* threshold after the MSB's step, because the outputs forgot slowly.
xnt ntail nbias vss vss sg13_hv_nmos w=20u l=2u                  ; ten times the reference, 12 uA at ss and -40 C
xn1 cm inp ntail vss sg13_hv_nmos w=48u l=2.4u ng=4              ; area for 0.9 mV offset sigma, narrow for less overlap
xn2 cp inn ntail vss sg13_hv_nmos w=48u l=2.4u ng=4              ; area for 0.9 mV offset sigma, narrow for less overlap

* The cascodes keep the latch's swing and the output's saturation off the
* pair's drains, so neither reaches vcm through the pair's overlap. The bleeds
* keep a cascode on while its input device is off. A floating drain there
* held a charge on the top plate that depended on the previous conversion.
xc1 om ncas cm vss sg13_hv_nmos w=8u l=0.45u                     ; short, small capacitance on the output
xc2 op ncas cp vss sg13_hv_nmos w=8u l=0.45u                     ; short, small capacitance on the output
xbl1 cm nbias vss vss sg13_hv_nmos w=0.5u l=4u                   ; about 0.35 uA, an eighth of the reference
xbl2 cp nbias vss vss sg13_hv_nmos w=0.5u l=4u                   ; about 0.35 uA, an eighth of the reference

* Diode loads with a third of their strength cross-coupled give a gain of
* about 9 at a 3 to 4 ns pole.
xld1 om om vdda vdda sg13_hv_pmos w=2u l=2u                      ; long, its mismatch refers to 0.6 mV at the input
xld2 op op vdda vdda sg13_hv_pmos w=2u l=2u                      ; long, its mismatch refers to 0.6 mV at the input
xlx1 om op vdda vdda sg13_hv_pmos w=0.65u l=2u                   ; a third of the diode, gain about 9
xlx2 op om vdda vdda sg13_hv_pmos w=0.65u l=2u                   ; a third of the diode, gain about 9
xsh op eqb om vdda sg13_hv_pmos w=2u l=0.4u                      ; shorts 50 fF within 0.1 ns
* The pair's drains are shorted with the outputs. An input device that was
* off through a large step leaves its drain high, and that drain took longer
* to come back than the short lasted, so at -40 C the preamplifier read a
* 1 mV input with the sign of the previous step.
xeqi eq eqb vdda vdda sg13_hv_pmos w=1u l=0.4u                   ; small, one switch gate
xeqn eq eqb vss vss sg13_hv_nmos w=0.5u l=0.45u                  ; small, one switch gate
xshd cm eq cp vss sg13_hv_nmos w=2u l=0.45u                      ; shorts the drains within the equalize
.ends comparator_preamp

* StrongARM latch and its output latch, out high when op is above om at the strobe
.subckt comparator_latch op om strobe out vdda vss

* tail, pair and regeneration
xmt tail strobe vss vss sg13_hv_nmos w=2u l=0.45u                ; decides in 0.3 to 0.6 ns at tt
xm1 xp op tail vss sg13_hv_nmos w=8u l=0.6u                      ; its offset divided by the preamplifier's gain
xm2 xn om tail vss sg13_hv_nmos w=8u l=0.6u                      ; its offset divided by the preamplifier's gain
xm3 dp dn xp vss sg13_hv_nmos w=4u l=0.45u                       ; regeneration
xm4 dn dp xn vss sg13_hv_nmos w=4u l=0.45u                       ; regeneration
xm5 dp dn vdda vdda sg13_hv_pmos w=4u l=0.4u                     ; regeneration
xm6 dn dp vdda vdda sg13_hv_pmos w=4u l=0.4u                     ; regeneration
xr1 dp strobe vdda vdda sg13_hv_pmos w=2u l=0.4u                 ; resets within 1 ns
xr2 dn strobe vdda vdda sg13_hv_pmos w=2u l=0.4u                 ; resets within 1 ns
xr3 xp strobe vdda vdda sg13_hv_pmos w=2u l=0.4u                 ; resets within 1 ns
xr4 xn strobe vdda vdda sg13_hv_pmos w=2u l=0.4u                 ; resets within 1 ns

* equal loads on dp and dn
xbp1 setp dp vdda vdda sg13_hv_pmos w=1u l=0.4u                  ; light load on dp
xbp2 setp dp vss vss sg13_hv_nmos w=0.5u l=0.45u                 ; light load on dp
xbn1 setn dn vdda vdda sg13_hv_pmos w=1u l=0.4u                  ; light load on dn
xbn2 setn dn vss vss sg13_hv_nmos w=0.5u l=0.45u                 ; light load on dn

* NOR latch, holds while dp and dn are reset high
xq1 q_mid setn vdda vdda sg13_hv_pmos w=2u l=0.4u                ; stacked pair, twice the nmos
xq2 q qb q_mid vdda sg13_hv_pmos w=2u l=0.4u                     ; stacked pair, twice the nmos
xq3 q setn vss vss sg13_hv_nmos w=0.5u l=0.45u                   ; minimum, internal node
xq4 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u                     ; minimum, internal node
xqb1 qb_mid setp vdda vdda sg13_hv_pmos w=2u l=0.4u              ; stacked pair, twice the nmos
xqb2 qb q qb_mid vdda sg13_hv_pmos w=2u l=0.4u                   ; stacked pair, twice the nmos
xqb3 qb setp vss vss sg13_hv_nmos w=0.5u l=0.45u                 ; minimum, internal node
xqb4 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u                    ; minimum, internal node

* output
xo1 out qb vdda vdda sg13_hv_pmos w=2u l=0.4u                    ; one level_down and 10 fF
xo2 out qb vss vss sg13_hv_nmos w=1u l=0.45u                     ; one level_down and 10 fF
.ends comparator_latch
