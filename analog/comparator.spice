* Rowtick comparator, StrongARM latch with SR output latch
.subckt comparator inp inn clk cmp_en out vdda vss

* strobe = clk and cmp_en
xsa1 nstrobe clk vdda vdda sg13_hv_pmos w=1u l=0.4u              ; small, drives one inverter
xsa2 nstrobe cmp_en vdda vdda sg13_hv_pmos w=1u l=0.4u           ; small, drives one inverter
xsa3 nstrobe clk nand_mid vss sg13_hv_nmos w=1u l=0.45u          ; small, drives one inverter
xsa4 nand_mid cmp_en vss vss sg13_hv_nmos w=1u l=0.45u           ; small, drives one inverter
xsb1 strobe nstrobe vdda vdda sg13_hv_pmos w=8u l=0.4u ng=2      ; lifts the dummy channels within 0.2 ns
xsb2 strobe nstrobe vss vss sg13_hv_nmos w=3u l=0.45u            ; same edge rate falling

* input pair and tail switch
xm1 xp inp tail vss sg13_hv_nmos w=96u l=1.2u ng=8               ; area and length for 1.1 mV offset sigma
xm2 xn inn tail vss sg13_hv_nmos w=96u l=1.2u ng=8               ; area and length for 1.1 mV offset sigma
* The pair's drains fall during the decision and pull current out of the top
* plate through their gate-drain overlap. That current flows through the array's
* bottom-plate drivers, whose impedance depends on the code and on vdda, and a
* fast tail turned it into an offset that followed both. A weak tail spreads
* the drains' fall over several ns, so the drivers hold their plates.
xmt tail strobe vss vss sg13_hv_nmos w=0.5u l=1u                 ; integrates over 4 to 8 ns

* The input devices take their channel charge from inp and inn as the tail
* falls. Dummies with their channel on during reset give most of it back at the
* strobe edge, so the 3 pF top plate and the 10 pF vcm node see no differential
* kick while the latch decides.
xd1 strobe inp strobe vss sg13_hv_nmos w=26u l=1.2u ng=8         ; 0.27 x pair, set on the 3 pF testbench
xd2 strobe inn strobe vss sg13_hv_nmos w=26u l=1.2u ng=8         ; 0.27 x pair, set on the 3 pF testbench

* latch
xm3 dp dn xp vss sg13_hv_nmos w=8u l=1u ng=2                     ; area keeps its share of offset to 0.2 mV
xm4 dn dp xn vss sg13_hv_nmos w=8u l=1u ng=2                     ; area keeps its share of offset to 0.2 mV
xm5 dp dn vdda vdda sg13_hv_pmos w=4u l=0.5u                     ; regeneration, 0.1 mV share of offset
xm6 dn dp vdda vdda sg13_hv_pmos w=4u l=0.5u                     ; regeneration, 0.1 mV share of offset

* Reset pulls the tail up to vdda as well, so every cycle starts from the same
* charge on inp and the net charge left per cycle stays near zero.
xr1 dp strobe vdda vdda sg13_hv_pmos w=2u l=0.4u                 ; resets within the low clock phase
xr2 dn strobe vdda vdda sg13_hv_pmos w=2u l=0.4u                 ; resets within the low clock phase
xr3 xp strobe vdda vdda sg13_hv_pmos w=2u l=0.4u                 ; resets within the low clock phase
xr4 xn strobe vdda vdda sg13_hv_pmos w=2u l=0.4u                 ; resets within the low clock phase
xr5 tail strobe vdda vdda sg13_hv_pmos w=2u l=0.4u               ; resets within the low clock phase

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
.ends comparator
