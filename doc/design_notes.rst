Design notes
============

Each entry is a failure met while building the channel, with its cause and
the fix that went in. Figures are from schematic simulations of the bench
named, at the corner named.

Charging cell
-------------

Slow switch turn-on with nmos pull-downs
   The switch gate drivers first pulled the gate down to ``von`` with an
   nmos. With its source near 2 V and its body at vss, its threshold rose to
   about 1 V, leaving 0.3 V of drive, and the switch took 3 to 4 ns to turn
   on (``ramp``, tt). The pull-downs are now pmos pass devices with their gate
   at vss, which keep over 1 V of drive all the way down to ``von``.

Break before make between dump and switch
   With equal pull-up and pull-down strength the dump branch turned off
   before the switch turned on, the cascode drain rose by 0.4 V, and the
   stored charge came out on the ramp: 39 mV of nonlinearity (``ramp``, tt).
   The pull-ups are now a quarter of the pull-downs, so the turning-on side
   always leads and the two branches overlap. The ramp then read 0.9 mV.

Ramp turn-on inside the judged range
   With VREFN at 0.55 V the top plate reached 0.6 V about 1 ns after the
   switch turned on, while the gate coupling and the cascode drain were still
   settling, so ``ramp`` read 3.3 mV at ss_hot. VREFN and VREFP moved down
   by a further 0.1 V (0.45 and 2.29 V), and VCM with them (it is now
   1.224 V, see below). The ramp now spends about
   3 ns below 0.6 V and reads 0.68 mV at ss_hot. The full-period ramp also
   ends lower, which helps the headroom at 3.0 V.

Zero window short of the charge law
   The zero window's charge is compared with the quadratic through the
   measure and full windows, extrapolated to a zero interval
   (``window_charge``). It read -0.58 LSB at ss_hot and 3.0 V, with the
   opening transient settled to 1 % only 2.1 ns after the edge, so the 1.4 ns
   zero window closed on part of it. As the switch turned on, its gate dumped
   about 0.25 pC into ``von``, which rose by 50 mV and lifted nx with it, and
   the slow dump pull-up left nx high for the switch to drain into the top
   plate. The dump pull-up is now half of the switch pull-down, and a local
   edge on a 46 fF cap_cmim takes about a third of the gate charge back out
   of ``von`` as the window opens. The bench then read -0.04 LSB at ss_hot and
   3.0 V. The return is a balance and not a cure. With the whole charge
   returned the zero window read -0.94 LSB at ss_hot, and with 60 fF it read
   +0.61 LSB at ss_cold and 3.0 V, because the switch's own overshoot is
   offset by the part of the nx lift that remains.

   That balance read 0.502 LSB at ss_cold and 3.0 V in the clean-clone CI
   run, just over the 0.5 LSB row, and -0.24 to +0.24 LSB at the other seven
   points. The window's ``chargeb`` leads ``charge`` by a gate delay, and
   each gate's pull-up and its pull-down to ``von`` conducted together for
   that delay. The crowbar current went into ``von`` at both edges, on top of
   the gate charge. Each gate now has its own break-before-make pair of
   NAND gates, so a pull-down waits until its pull-up's drive is off and the
   other way round, and the 46 fF return is driven by the switch pull-down's
   own drive, which falls at the moment the switch turns on. In the bench's
   first two windows at tt and 3.0 V, ``von`` now rises by at most 11 mV in
   the nanosecond after the opening edge instead of 57 mV, and the bench
   reads -0.25 to +0.16 LSB over the four corners at 3.0 and 3.6 V on the
   schematic. With the cell and the boost amplifier extracted from their
   layouts it reads +0.17 to +0.31 LSB (``signoff sim`` of the bench at the
   four corners and both supplies, before the start-up change to the bias).
   That was the second attempt at the row.

Operating point lost with the break-before-make drivers
   The break-before-make pairs lost the operating point of ``window_charge``
   at ff_cold and 3.0 V with every stepping method, while ``ramp`` converged
   there. Bisection put it in the dump gate's pair, and swapping the inputs
   of its NANDs did not help. Feed-forward NANDs of each input and the
   other's local inverse converged when the dump's inverted input sat next to
   the output, but they read -0.53 LSB at ss_hot and 3.0 V and -0.37 LSB at
   tt and 3.0 V, against -0.22 and -0.23 LSB with the pairs. The
   cross-coupled pairs stay, and the bench now has the same 1 TOhm shunt
   on every node as the whole-channel decks (see Operating point lost at
   ss_cold).

On-level still moving at the next conversion
   Both gate edges of a window push ``von`` up, and its replica recovered
   through the 18 kOhm in its source with a time constant of about 110 ns.
   ``von`` was 80 mV high 20 ns after a window and 8.7 to 13.7 mV high 270 ns
   later (``window_charge``, tt and ss_hot), where the next conversion may
   start. A 90 uA replica through 6.2 kOhm (30 ns) left under 1 mV, but its
   recovery fell inside the measure windows and bent their charge law, which
   the quadratic cannot follow. The replica now runs at 50 uA through
   11 kOhm (about 60 ns), and the residue 270 ns later is 4.1 mV at ss_hot
   and 3.0 V.

Window charge bench armed with the clock still gated
   The ``window_charge`` bench released ``win_rst`` together with ``arm``. Since
   the window's clock buffers are gated off while ``win_rst`` is high, that
   left them no warm-up before the arming edge, which the logic gives them
   with two periods between the release and ``arm``. The bench now releases
   ``win_rst`` two periods before arming, as the logic does. The zero window
   then read -0.12 and -0.21 LSB at tt and 3.0 and 3.6 V, against -0.10 and
   -0.20 LSB before.

Boost loop
----------

Phase margin of 23 degrees
   The folded cascode's output pole was set only by the cascode gate, so
   the loop crossed unity at 109 MHz, close to the poles at the source drain
   and the folding nodes (``boost``, tt). A 0.3 pF cap_cmim at the amplifier
   output moved the crossing to 36 MHz with 73 degrees, and to 70 degrees or
   more at every corner.

Bias and start-up
-----------------

Uncascoded trim mirror
   The nmos transfer from the reference to the pmos mirror had 2.4 V across
   its outputs against 0.7 V on the diode, which gave 3.5 % of ratio error
   and 0.1 % per 100 mV of supply. The reference is now a stacked diode and
   every trim branch has a cascode on the pin's level.

Start-up over 3 us
   IREF alone charged the mirror's gate area and the 10 pF filter through a
   10 uA diode, and the cell's switch level ``von`` had 15 pF on a 10 uA
   replica (``startup``, tt: 3.1 us). The mirror lengths were halved, the
   ``von`` decoupling cut to 5 pF with a 30 uA replica, and nine extra
   reference branches now charge the filter while its bypass is on. Their sink
   width was set for the least settling time, at which ``startup`` reads
   1.7 us at tt but 2.06 to 2.19 us at the other corners, because the current
   disturbed at the bypass release recovers with the filter's time constant
   of about 0.3 us. That was the first attempt at the row.

   The second attempt came with the on-level replica's move to 50 uA, whose
   larger sink adds gate area on ``vbn`` and the iref pin, which only iref
   charges. ``startup`` then read 1.86 us at tt and 2.15, 2.32 and 2.24 us at
   ss_hot, ss_cold and ff_cold. The reference gate is still about 2.5 mV off
   when the bypass opens and recovers through the filter in about 0.4 us. A
   start-up sink matched to the mirror and a slower bypass release both
   settled later. A shorter replica sink (50/1 um with a 0.5 um cascode) read
   1.49, 2.19, 2.05 and 1.93 us, but moved the boost loop's phase margin to
   about 90 degrees and the ramp's nonlinearity to 0.99 mV at ss_hot, so it
   was not kept. The row stayed open.

   Short runs of ``startup`` with the inner nodes saved showed the cause. After
   the bypass opens, ``vg_src`` settles through the filter with about 390 ns
   (``startup``, ss_cold), and reaching 0.1 % of the current takes an error of
   no more than about 0.1 mV there. At the release ``vg_src`` was still 7.5 mV
   off at ss_cold, and switching off the start-up branch in its drains pulled
   ``vbn`` and ``iref`` down by 35 mV and pushed ``nt`` up by 35 mV, which left
   ``vg_src`` 10 mV off. At ff_cold the timer let go at 270 ns, before ``vbn``
   had come up, with the current still 71 uA short. Opening the bypass later
   than the branch did not help, because with the reference diode alone
   ``vg_src`` settles with about 230 ns, close to the filter's own time.

   The third attempt met the row. The nine extra diodes now sit on a node of
   their own (``nbst``), joined to ``nt`` and ``vg_src`` while the bypass is on,
   and the sink is a copy of the trim mirror nine times over, cascoded as the
   trim branches are, so the boosted diode sits at the density of the
   reference at every trim code. At the release ``nbst`` is cut off from ``nt``
   and ``vg_src``, then the sink gates are parted from ``vbn`` and ``iref`` by
   minimum switches, and only then pulled down, so no pin of the reference is
   kicked. The bypass switch has a half-size dummy. The timer is ``tm``
   discharged by a small copy of the reference sink, so it starts once the
   bias is up and lets go about 0.7 to 0.8 us after enable at every corner. The sink
   ratio (9.08) was set on ``startup`` for the least error after the release,
   which is about 0.3 mV or less. ``startup`` now reads 869, 1185, 779 and
   696 ns at tt, ss_hot, ss_cold and ff_cold, and 689 to 1185 ns at 3.0 and
   3.6 V. A mismatch of the sink against the trim mirror moves the boosted
   level by about 1 mV per percent, and 1 mV left at the release takes about
   860 ns to settle, so the row's margin of about 0.8 us covers about 1 % of
   such mismatch. No mismatch run of ``startup`` has been made.

Start-up at the ends of the trim
   With a sink of a fixed size, the boosted diode matched the reference at
   code 16 only, and ``startup`` at tt took 2.1 and 2.4 us at codes 0 and 31,
   in the old circuit as in the new one. The sink is now a copy of the trim
   mirror with the same trim bits, with fingers as wide as the branches it
   copies, because the narrow lower bits do not scale with width. Codes 0, 8,
   16 and 31 now settle in 996, 897, 869 and 812 ns at tt.

Operating point lost with the gate switches
   The first timer of the third attempt ended high, charged from ``vcas_p``,
   and ``boost`` lost its operating point at ss_cold (trouble at ``iref``). With
   the sink's gate switches and pull-downs left out it converged. Gmin pulls
   ``tm`` low, which turns the boost on, so the solver most likely passed
   through states with a gate switch and its pull-down partly on together,
   shorting ``vbn`` or ``iref``. The timer now ends low, where gmin puts it.
   The operating point stays fragile: ``window_charge`` at ss_cold and 3.0 V
   lost it with a 2 um timer reset and found it with 4 um, a device that is
   off at dc, as in the channel entry below. Every bench run since finds it. Three inverters
   square up its slow edge, because with one the bypass fell over 30 ns and
   ``vg_src`` was left 43 mV off at ff_cold. ``nbst`` is parked at vdda by a small
   pmos after the release, since without a dc level on it the window part of
   ``noise`` lost its operating point at tt.

Noise estimate up with the start-up branch moved
   The old start-up branch left the gate area of its nine pmos devices on
   ``nt``, about 1 pF, which filtered the reference's noise. Without it the cell
   part of ``noise`` rose from 8.36 to 8.45 ps (tt). A 2.5 pF cap_cmim from ``nt``
   to vdda puts a pole near 3 MHz ahead of the filter, and ``noise`` reads
   8.58 ps at tt, against 8.59 ps before.

Start-up branch kicked the reference
   The extra branches first had a cascode on the iref pin. Their turn-off
   coupled through its gate and pulled the pin down by 0.2 V, which took
   longer to recover than the start-up it saved. The extra sink then had no
   cascode. Since the third attempt (see above) it has one again, with its
   gate parted from the pin before it is pulled down.

Operating point lost with the start-up branches
   A sink switched at its gate, and a bypass timer fed from the bias, left
   nodes with no defined dc value, and neither gmin nor source stepping found
   the operating point. The sink was then switched in its drain, and the
   timer was ``en`` delayed through a long pmos into a cap_cmim. The third
   attempt at the start-up row switches the sink at its gates again, and
   gives ``nbst``, the sink gates and ``tm`` a dc level each (see Operating point
   lost with the gate switches).

Cell current spread against the trim's reach
   With ten mismatch samples the cell current varied by 2.5 % (one sigma) at
   code 0 and 2.4 % at code 31 (``trim_reach``, tt, bias schematic with the
   cell and amplifier extracted), which left the trim's end codes short by
   up to 2.49 steps at ff_cold and 1.40 steps at ss_hot. Pelgrom's law with
   the kit's coefficients (7 mV um for the nmos threshold, 4.5 mV um for the
   pmos) and the overdrive of each device (gm/Id about 11 /V in the nmos
   mirror and 7.7 /V in the pmos reference) puts almost all of it in the
   nmos mirror, as the table shows. Scratch copies of the bias confirmed it:
   the reference diode alone at 16 times its area took the spread at code 0
   down to 1.5 %, the fixed branch alone to 1.75 %, and every nmos mirror
   device at 7.5 times its area to 0.98 %. The simulated spread reads about
   1.3 times the Pelgrom estimate in every variant. All of them use the same
   ten seeds, so one high draw of the sample set would show in each.

   ====================  ==========  ======  ===========  ==========
   device                W/L (um)    area    sigma Vt     sigma I
   ====================  ==========  ======  ===========  ==========
   ``xref`` before       20/2        40      1.11 mV      1.24 %
   ``xfix`` before       17.6/2      35      1.18 mV      1.34 %
   ``xsrc_ref`` before   28/2        56      0.60 mV      0.47 %
   ``xsrc`` (cell)       420/2       840     0.16 mV      0.12 %
   trim bits, code 31    0.62-2.5/2  1-5     3.1-6.3 mV   0.54 %
   ``xref`` now          35/4        140     0.59 mV      0.64 %
   ``xfix`` now          61.6/4      246     0.45 mV      0.48 %
   ``xsrc_ref`` now      56/2        112     0.43 mV      0.33 %
   trim bits, code 31    2.6-9.2/4   10-41   1.1-2.2 mV   0.19 %
   ====================  ==========  ======  ===========  ==========

   The sums come to 1.9 % before and 0.9 % now. Scaling W and L together did
   not keep the operating point: at 10 uA a 40/4 um diode sits 13 mV below
   a 20/2 um one, and the reference at 80/8 um took 21 % from the cell. The
   mirror is now 4 um long, with a 35/4 um reference that sits within 2.6 mV
   of the old diode in the tt, ss and ff models from -40 to 105 C (0.4 mV at
   tt and 27 C), so the other copies of ``vbn`` keep their currents within
   about 3 %. The pmos reference is twice as wide at the cell's 2 um,
   and the nmos branches carry twice the current into it, so both see twice
   the area at the same density. The wider trim bits also lost the
   narrow-width gain that the old 0.62 um bits had, and the range at code 31
   fell by 2.6 %. Bit 4 was widened 1.056 times to put code 16 back where it
   was, and bits 3 to 0 1.19 times to restore the old reach.

   The start-up sink stays a copy of the trim mirror at 4 um, and the extra
   pmos diodes, still 252 um, now count 4.5 references, so the sink is 4.54
   times the mirror and its gate area grew 3.5 times. Its nine fingers are
   now half as wide as the branches they copy (1.3 um at the least), and the
   ratio was not set again on ``startup``. At 6 um the spread fell
   to 0.83 %, but the mirror and sink gate area on ``vbn`` slowed ``startup``
   to 2.29 us at tt, and 1.72 us with the old sink. At 4 um the spread is
   1.17 % and ``startup`` read 1.09 us at tt (scratch runs, same netlists).

   With the 4 um mirror every one of the ten samples holds at every corner.
   The worst margins are 14.42, 2.53, 1.45 and 1.52 steps at tt, ss_hot,
   ss_cold and ff_cold, against 10.81, -1.40, 0.29 and -2.49 before, and the
   spread at tt is 1.2 % at code 0 and 1.1 % at code 31 (``trim_reach``, bias
   schematic, cell and amplifier extracted). Three sigma is still about 4.7
   steps, more than the 3.1 steps left at ss_hot and ff_cold without
   mismatch, so a larger sample can still find a miss. ``startup`` reads
   1080, 1216, 1001 and 1193 ns at tt, ss_hot, ss_cold and ff_cold, against
   869, 1185, 785 and 696 ns before, and ``startup_current`` stays within
   0.11 %. No mismatch run of ``startup`` has been made, and the trim's end
   codes were not rerun there. ``ramp`` reads 0.073 and 0.299 mV at tt and
   ss_cold (0.075 and 0.247 mV before), and ``boost`` 70.6 and 69.7 degrees
   (69.9 and 69.3 before). ``window_charge`` at tt reads 0.285 and 0.238 LSB
   at 3.0 and 3.6 V, against 0.247 and 0.225 LSB before, and was not rerun
   at the other corners. ``noise`` gave no figure at tt: its window deck
   loses the operating point at ``iref`` with the old bias as with the new
   one, so the 8.58 ps above is not confirmed for this bias.

Trim step from code 15 to 16 backwards
   With the wider trim bits the cell current fell by 0.76 uA from code 15 to
   code 16 at tt, against steps of 1.1 to 1.4 uA elsewhere, because bit 4
   had been set 11 % narrower than twice bit 3 to put code 16 back on the
   trim law (an operating-point sweep of all 32 codes, bias schematic). Bit 4
   is now sized for an even step, bit 3 and bit 2 are trimmed by 2 and 4 %
   for theirs, and the fixed branch is 2 % narrower, so code 16 reads
   149.43 uA as before. Every step is now 1.33 to 1.39 uA. ``trim_reach``
   holds in every sample at every corner, with 1.83 steps at worst (ss_cold),
   ``startup`` reads 991 to 1218 ns and ``startup_current`` -0.08 to 0.11 %.
   The start-up sink follows the mirror.

   The clean-clone CI run of that version then missed ``span_trimmed`` at
   tt, ss_hot and ss_cold (918, 934 and 931 codes at trim codes 17, 30 and
   30, against 892 to 908). The trim procedure computes its code from the
   trim law, ratio 0.88 + code x 0.24/31, and the wider bits and the
   narrower fixed branch had moved the mirror to 0.854 and 1.137 of code 16
   at codes 0 and 31, against the law's 0.877 and 1.116. The fixed branch is
   now 2.6 % wider and every bit 16 % narrower, which gives 0.877 and 1.115
   in the same sweep, steps of 1.11 to 1.19 uA, and 149.29 uA at code 16.
   ``startup`` then reads 1019 to 1257 ns over the four corners. With the
   law's narrower reach ``trim_reach`` misses again, in 5 of 40 runs (worst
   -1.14 steps at ss_cold sample 1, -0.02 at ss_hot and 0.82 at ff_cold), so
   the row is open after two attempts. The trim bench then trimmed the span
   to 901, 897, 901 and 899 codes at tt, ss_hot, ss_cold and ff_cold (trim
   codes 15, 27, 28 and 2), with 15 ns at 431.48 to 432.52 codes
   (``signoff sim`` of the bench at the four corners, cell and amplifier
   extracted). This change came after that CI run and has not been through
   one.

Noise bench lost its operating point with the new bias
   The window deck of ``noise`` lost its operating point at ``iref`` at tt
   with the start-up bias, with every stepping method. A 100 GOhm shunt
   converged where 1 and 3 TOhm did not. The bench now repeats a deck whose
   operating point is lost with 100 GOhm and then 3 TOhm, as the
   whole-channel benches repeat theirs. The shunt leaks about 30 pA at the
   supply, which the edges' slopes and noise in that deck do not see.

Comparator
----------

Wrong decisions at 0.2 mV from the pair's channel charge
   The input pair took its channel charge from ``inp`` and ``inn`` as the tail
   fell. The 3 pF top plate dropped by 85 mV and the 10 pF vcm node by only
   27 mV, which moved the trip point by 27 mV. Reset now pulls the tail up to
   VDDA, and dummies of 0.27 times the pair area, driven by the strobe, hand
   the charge back. A residual offset of -3.0 to +2.6 mV over corners remains,
   because the dummy charge follows the input level while the pair's follows
   its overdrive. It is a fixed shift of the zero code.

Oversized tail switch
   An 8 um tail switch drove the pair into triode within 0.2 ns, so the latch
   rather than the pair made the decision. The tail switch became
   1.5/0.5 um, and later 0.5/1 um (see below).

Offset sigma of 1.5 mV
   The kit's length mismatch is a 0.3 % beta mismatch at L = 1 um. The pair is
   96/1.2 um, which gives 1.09 mV in a 60-seed run at tt.

Offset that followed the code and the supply
   While a decision is made the pair's drains fall, and their gate-drain
   overlap pulls current out of the top plate. That current flows through
   the array's bottom-plate drivers, whose impedance depends on which plates
   sit at VREFP and on VDDA. With a 1.5/0.5 um tail the drains fell within
   about 1.4 ns, and the trip point sat 13 to 25 mV above VCM, moving with
   the code and the supply. Given the same two charges at 3.0, 3.3 and 3.6 V,
   ``kickback`` read a 15 ns minus zero difference of 437, 438 and 439 codes
   at tt, 397 to 399 at ss_hot, and 398 and 401 (3.0 and 3.6 V) at ss_cold,
   close to the 3 LSB that ``supply`` reads. Drivers ten times wider removed
   the effect, which showed the path. The tail switch is now 0.5/1 um, so the
   drains fall over 5 to 8 ns and the drivers hold their plates. The
   difference then reads 434 at every supply at tt, 395 at ss_hot, 395 to 396
   at ss_cold and 482 at ff_cold, the trip point is within a few mV of VCM,
   and the net charge over a search stays under 0.05 fC. The offset bench,
   with the array as the source, read 14.9 to 15.9 mV before the change and
   -0.7 to 2.8 mV after it. ``supply`` at tt now reads 436, 435 and 435 codes
   at 3.0, 3.3 and 3.6 V, 1 LSB of drift.

Net charge under gear integration
   The first ``kickback`` runs, under gear, found 14 to 20 fC taken from the
   top plate per search, although the plate returned to its starting voltage
   within 20 uV. Each strobe moves about 220 fC in and out of the input, and
   a trapezoid sum of gear's currents does not telescope. The bench now
   integrates with trap, whose currents sum exactly to the change of charge.

Threshold that follows the clock's duty
   With the clock high for 13 ns at 3.0 V the zero code at ss_cold read 62
   against 61 at 49 % duty (``kickback``, clean-clone CI run), so we first
   suspected a decision cut short. It is not one. In a scratch run of the
   bench's deck at ff_cold and 3.0 V, eight zero charges an eighth of an LSB
   apart put the code edge between the seventh and eighth at 49 % duty and
   between the third and fourth with the 13 ns high, half an LSB lower, while
   the net charge of each search moved by about 0.1 fC. Every strobe there
   decided 3.8 to 5.5 ns after its edge. The comparator's reset lifts the
   pair's drains and kicks VCM by about 8 mV through their overlap, and VCM
   recovers through its 1 kOhm, 10 pF source during the clock low, while the
   top plate keeps its share until the next strobe gives it back. At the
   strobe VCM stood 2.5 mV above its source at 49 % duty and 1.3 mV with the
   13 ns high. The shift is the same for every decision, so it moves the
   zero and 15 ns codes alike, but a charge at a code edge changes code for
   any shift, which the ``clock_high_minimum`` row cannot tell apart. The
   bench now also prints the time left between the slowest decision and the
   falling edge that takes it (``decision_slack``): 1.00 ns at ss_hot and
   4.65 ns at ss_cold (schematic, clean-clone CI run of f89c123). The code
   row stayed open until the preamplifier below took the kick off VCM.

Threshold that followed the bit, the code and the duty
   The StrongARM's pair kicked VCM by 10 to 14 mV at every strobe and reset,
   and VCM recovered through its 1 kOhm, 10 pF source while the top plate
   floated, so code 511 was about 0.33 LSB wide and 512 about 1.5 LSB at tt
   (Design review, Third round, W1). An always-on cascoded nmos preamplifier
   with a gain of about 9 now sits ahead of a latch with a normal tail. In
   the kickback deck at tt, 3.0 V and 13 ns high (scratch run, schematic),
   VCM stood within 0.14 mV of its source at every strobe but the second
   after a 0.43 V step (0.32 mV), and decisions took 0.25 to 0.53 ns. The
   ``channel`` bench at tt then took 269 s of CPU against 563 s.

Preamplifier that remembered the last decision
   A first preamplifier with diode loads took 6.5 ns after a step from
   -100 mV to +0.3 mV to cross zero, and far longer with cross-coupled loads
   (scratch deck of the preamplifier alone, tt, 3.3 V), because the load of a
   starved side turns off. Its outputs are now shorted by a pmos switch from
   each falling strobe until about 3 ns later (an rhigh and cap_cmim delay),
   after the array has switched, so each step starts from balance.

Preamplifier released before the plate settled
   ``code_edges`` read code 767 about two LSB wide and 768 and 769 narrow at
   tt with a 3 ns short (signoff sim of commit 518c84c, schematic). In a
   scratch copy of its deck the plate still sat 45 to 8 mV below VCM when
   the short let go, since it settles over about 3 ns after the MSB's plate
   falls and bit 8's rises through its slower up-shifter, and the
   preamplifier was still at -23 mV at the next strobe with the plate 1.2 mV
   above VCM. A short through the whole clock low with the strobe 4 ns after
   the edge fixed the decisions but lost the time step at its delay in the
   gear decks, so the short now lasts about 7 ns and the strobe stays on the
   clock edge.

Preamplifier that kept the sign of a large step
   With the 7 ns short ``code_edges`` at ss_cold read codes 253 and 255 for
   charges 6 LSB apart (signoff sim of commit c831c04, schematic). After an
   MSB decision at -433 mV the preamplifier read a -1.3 mV plate as -185 mV
   and a +3.2 mV one as -50 mV, against a DC gain of 8.5 (scratch runs at
   ss_cold), because the input device that was off held its drain high for
   longer than the short. A switch now shorts the two drains with the
   outputs, and the same charges read 255 and 257 (scratch run). The
   bench then read 0.297 LSB at ss_hot, bit 8 still 0.22 LSB above bit 9
   (signoff sim of commit ca4e054), and ``clock_high`` read the same codes
   at both duties at every corner, ss_cold included.

Zero code raised by the preamplifier's input
   A pmos pair (48/1.2 um) is on while the plate rises from VREFN to VCM and
   added about 190 fC to the charge that reaches VCM. ``kickback`` read a zero
   code of 97 against 60 at tt and 3.0 V (scratch run), too close to the
   zero_code row's 100 at the slow corners. An nmos pair is off over that
   range, and the zero code reads 77 (``kickback``, tt, schematic).

Charge held by a floating cascode source
   With the cascodes in, an input device that turned off left its cascode's
   source floating, and its overlap held a charge on the top plate that
   depended on the previous conversion. ``kickback`` found 9.7 fC taken over
   the zero search and a 15 ns minus zero difference of 436 against 434 (tt,
   3.0 V, scratch run). A 0.35 uA bleed on each cascode source keeps it on,
   and the net charge reads under 0.4 fC at tt, ss_hot and ss_cold.

Offset spread at its budget
   The ``offset`` bench with ten mismatch samples at tt read -2.81 to
   2.11 mV, a sample sigma of 1.55 mV against the architecture's 1.5 mV
   (signoff sim of commit c7dad68, schematic). The comparator_offset row
   holds. The estimate from the kit's mismatch is 0.9 mV from the pair and
   about 0.6 mV each from the loads and the latch, so larger loads or a
   larger latch pair are the next step, at the cost of the preamplifier's
   pole. It is not done yet.

Bit 8 late behind the routed logic
   With the plates switched 1.2 ns after the falling edge, as the routed
   logic does at its slow corner, bit 8 decided 3.2 LSB late at ss_cold
   against the same charge with no step before it (scratch deck of array,
   comparator and shifters, plates driven from the bench, schematic). Its
   plate was 0.35 V short when the preamplifier's short let go, the 6 uA
   tail forgot what it then read over about 8 ns, and VCM recovered the
   pair's gate charge through 1 kOhm. Drivers twice as wide, VCM held on
   3 pF with the plate input parked through the window, and a doubled tail
   brought bit 8 within 0.12 LSB at every corner, at 0.3 and 1.2 ns (same
   deck). The bench's result is in the next note.

Bit 9 late after the join
   With the VCM hold in, ``code_edges`` read code 512 0 to 0.75 LSB wide at
   ss_hot and ss_cold (signoff sim of commit d7bc97a, schematic): bit 9
   alone had no short before it, and the preamplifier still held the plate's
   join. Its short now also runs from the park past the join. Codes 508 to
   511 then went missing at ss_cold (clean-clone CI run of commit 4d836da),
   as after a long park the short's RC delay started from a full cap. That
   cap is now filled at once while busy, through 61 kOhm, so every short
   lasts alike, 5.6 to 11.1 ns over the corners, and the codes beside the
   transitions read within 0.17 LSB of one LSB at every corner and both
   delays (clean-clone CI run of commit d7ae48d, schematic).

Ramp bent by the comparator's input
   With the comparator on the plate in place of a 20 fF estimate, the
   ``ramp`` bench read 3.21 to 5.68 mV in both configurations (signoff sim
   of commit 777d1c8 with the new deck, schematic). The input device's gate
   capacitance grew as the plate rose through VCM. The input now stays
   parked on VCM, off the plate, while ``cmp_en`` is low, and the bench
   reads 0.06 to 0.48 mV over the corners in both configurations
   (clean-clone CI run of commit d7ae48d, cell extracted).

Zero code raised by the parked input
   With the input parked, the ``kickback`` bench read a zero code of 101
   against 77 at tt (signoff sim, schematic), since the plate no longer
   paid the 119 fC that its input device took on the way to VCM. An empty
   array unit now joins the plate with the input and takes its charge at
   VCM instead, 21 codes that track the units, and the code reads 79.

Level shifters
--------------

Skewed down-shifter
   A thick-oxide inverter at VDDD had only VDDD of gate drive on its pmos and
   skewed rise against fall by up to 375 ps at ss_cold. The output is now two
   nmos devices fed with the full VDDA swing, from an inverter and a
   delay-matched transmission gate, with 15 ps of skew or less.

Up-shifter device count
   The up-shifter first had two extra buffer stages for 150 ps edges. There
   are 21 of them in the channel, half of all its devices, so they were cut to
   eight devices each. Edges are 190 to 450 ps over corners, which the control
   lines and the array's own drivers accept, and every whole-channel run is
   about a fifth shorter.

Window
------

Source switched below the starved stage's switch
   With the current source below its switch, the source's channel re-formed
   from ``vbn_stop`` at every edge, pulled it from 0.92 to 0.73 V and made the
   excess 5.8 ns. The switch now sits above the source, and ``vbn_stop`` has
   1 pF of decoupling.

Slow detector
   A detector inverter with ordinary ratios tripped near mid-supply, so the
   excess was about 2 ns and tracked the current poorly. A strong pmos against
   a weak long nmos now trips 0.93 V below VDDA.

Mode-dependent loads
   A shared first buffer, unequal select phases and a NAND on ``opened`` each
   made the zero, full and measure windows differ by 2 to 10 ps. Each pin has
   one buffer per multiplexer, both select phases come from equal inverters,
   and ``opened`` drives a single inverter. The modes now agree within 0.4 ps.

Master latch reset
   A master latch reset through a NOR holds a 1 if reset is released with the
   clock high, so an event still high at release would open the window. The
   master is reset through a NAND with the inverted reset.

Clock running through the search and idle
   The window's input buffers and tracking stage switched on every clock
   edge, also through the ten-period search and in idle, and each edge took
   about 145 timepoints (``window``, tt). The four conversions of ``channel``
   took 575 s of CPU at tt. The clock buffers are now NANDs held low while
   ``win_rst`` is high or the window has closed, and the event buffers are the
   same NAND with the gate input tied high, so the two legs still match. We
   leave the event ungated because an event already high when the gate opens
   would otherwise make a start edge. The gate opens with the clock low
   (``window`` prints the clock level there, 0 V at every arming) and closes
   with it high, which gives only a falling edge, and the latches take no
   data on that edge.

Gate input on closed
   The first gate read ``closed`` with a full-size NOR, which lengthened every
   window by 42 ps (``window``, tt). The gate now reads ``closed`` through a
   minimum inverter, and ``opened`` carries an equal one, so both window edges
   see the same added load.

Clock gate turned off inside the clock high
   The gate read ``closed`` straight, so it turned off about 1.2 ns after the
   closing clock edge with the clock still high (``window``, tt and ss_hot:
   the clock pin at 3.30 and 3.00 V at every turn-off). A ``closed`` left
   metastable by an event in the stop latch's setup time could then have
   toggled the gate and passed a second stop edge in the same clock high. The
   gate now takes ``closed`` through a latch that is open only while the clock
   is low, so it turns off after the falling edge (the clock pin below 1 mV
   at every turn-off), and ``closed`` has half a period to resolve first. The
   zero width moved by 0.6 ps and the leg mismatch from -0.64 to -0.19 ps at
   tt.

First stop edge after a quiet stretch
   Each stop-path edge kicks ``vbn_stop`` up by 26 mV and leaves it about
   3 mV low once the ramp has been discharged, and it takes more than one
   period to recover. An edge after a gated stretch therefore found
   ``vbn_stop`` 1.3 mV higher than a clock running on every edge, and a zero
   window whose stop edge was the first one after the gate opened came out
   6 ps short (``window``, tt). A 4 pF decoupling cap cut the recovery error
   but lengthened every window by 60 ps, because the edge's own kick speeds
   up the ramp. The cap stays at 1 pF, and the logic now releases
   ``win_rst`` two periods before it raises ``arm``, so the first edge that
   can close a window is the third after the gate opens. The zero, measure
   and full windows then agree with the same window clocked on every edge
   within 0.7 ps.

Whole channel
-------------

Start latch reclocked during the search
   The logic first dropped ``arm`` when the search began. The start latch is a
   flip-flop clocked by every later clock edge, so the next edge cleared
   ``opened``, which reset the top plate in the middle of the search
   (``channel``, tt). ``arm`` now stays high until the search ends. The RTL
   testbench's window model had latched ``opened`` with no clocked reload, so it
   could not show this, and it now models the flip-flop.

Two logic clock edges for every real one
   The co-simulation's input bridges had an unknown band between 40 % and
   60 % of VDDD. The clock passed through it on every edge, and Icarus counts
   a change to or from an unknown as an edge, so the state machine stepped
   twice per falling edge and ran the search one step early with the
   comparator never strobed. Each bridge now has one threshold at half of
   VDDD.

Every deck simulated twice
   In batch mode ngspice runs the netlist's analysis after the control block,
   so each deck with ``run`` in its control block simulated twice, and the
   second run of a co-simulated deck failed because Icarus cannot restart. The
   control blocks now end with ``quit``.

Operating point lost at ss_cold
   The whole channel's operating point failed at ss_cold with every stepping
   method, and an unrelated width change in a start-up branch, which carries
   no current at dc, moved the failure from one corner to another. Nodes inside
   the window's latches and multiplexers float while it is held in reset.
   KLU converged with one netlist and not the other, and a 10 TOhm shunt on
   every node converged at 3.0 V but not at 3.3 V. A 1 TOhm shunt
   (``rshunt=1e12``) converged in every case tried, and leaks about 1 pA from
   the top plate, 0.1 LSB over a conversion. The command benches repeat a run
   whose operating point is still lost once, with a 3 TOhm shunt.

Co-simulation image not found from a clone
   ngspice lowers the case of a model's strings, so the trim and supply
   benches, which gave the image's full path, could not load it from a folder
   with capitals in its name, and every conversion of theirs failed in the
   first clean-clone run of CI. They now link the image into their own run
   folder and name the link, as the sign-off tool does for decks.

Zero code near the floor
   VCM was first set for the plan's 0.1 pF of top-plate parasitics. The
   comparator adds 0.25 to 0.5 pF, so the top-plate LSB is about 1.55 mV and
   the zero code came out at 18. VCM is now 1.224 V, 501 of those LSBs above
   VREFN.

Window latches at the operating point
   The co-simulated logic's outputs are low until its first step, so the
   window's reset was low at the operating point and its latches had no dc
   state. The operating point of the whole channel failed and its transient
   fallback failed too. The window reset now leaves the co-simulation
   inverted and is inverted back by an XSPICE inverter in the wrapper, so the
   window is held in reset at the operating point.

Benches
-------

Noise bench operating point at ss_cold
   With the window and its stage copies in the deck of the cell, the array
   and the comparator, every ``.noise`` and ``.dc`` solved the operating point
   of all of them again by gmin stepping, a few seconds each, and at ss_cold
   one of them failed even with a 1 TOhm shunt on every node (``noise``,
   ss_cold). The comparator's output latch holds either state while its
   strobe is low, and the sweep of the stage copies lost its operating point
   on that latch at tt as well. The estimate now runs three decks, each with
   only the blocks of its own analyses: the cell, reset and comparator noise,
   then the window's stage copies and the tracking stage with the bias, and
   last the window's and the comparator's edges. Both comparator latches get
   a nodeset. A corner now takes about 70 s of CPU, against 300 s at tt.

Tracking noise without the window's load on vbn_stop
   In the split, the tracking stage copy first saw ``vbn_stop`` loaded by
   50 fF, and its noise rose from 0.89 to 1.04 ps (``noise``, tt). The
   window's 1 pF decoupling cap and its idle tracking source filter the bias
   noise above about 3 MHz. The stages deck now carries both as the window's
   load on ``vbn_stop``, and the tracking noise is 0.88 ps again.

Kickback searches cut short after the warm-up
   Since the logic runs the window's clock for two periods before it arms
   the window, every conversion starts two periods later than the kickback
   bench's timing assumed. The bench reset the top plate two strobes before
   its search ended, which moved the codes and showed as about 196 fC taken
   from the top plate in the zero search (``kickback``, tt, with the
   up-shifters in place). The bench now adds the warm-up to its timing, and
   reads 0 codes of drift and under 0.03 fC per search again.

Trim reach bench without a shunt
   ``trim_reach`` first ran without the 1 TOhm shunt of the channel's decks,
   and one of the ten mismatch samples at ss_cold lost its operating point at
   ``iref``, with gmin and source stepping and the transient fallback all
   failing. The old bias failed the same stepping on that sample and was only
   saved by the fallback. The bench now sets ``rshunt=1e12``, which leaks about
   2 pA from the pin, and the sample converges directly.

Array and strobe driven past the up-shifters
   The kickback bench drove the array's bottom plates and the strobe enable
   through 1 kOhm at vdda, an ideal path between the logic and the blocks.
   They now come from vddd bridges through the channel's ``level_up``
   shifters. The codes at tt are the same as before (59 and 493 at 3.3 V).

Logic flow
----------

Clock waveform lost after global routing
   The first constraints gave the clock its shortest high of 13 ns as a
   waveform, so that ``comp`` and ``closed`` were timed to the falling edge
   of the shortest high. The flow's global routing step writes a reference
   SDC and then defines the clock again from its period alone, so routing
   and the final report timed a 50 % clock. The outputs, still budgeted
   from a falling edge at 13 ns, read -0.90 ns at ``bot[9]`` (first run of
   the flow, slow library corner). The constraints now keep the clock at
   50 % and count every budget from the edge that uses it, with the 13 ns
   high in the numbers, and the worst setup slack is 0.23 ns at the slow
   corner (``flow``).

Model
-----

Charge to VCM read under a steady current
   The model's first charge run drove 200 uA into the top plate and read its
   level on the way up. Under a steady current every bottom plate lags its
   driver by tens of mV, so the plate stood higher than its charge, the
   charge from reset to VCM read 462 codes against 480, and the model's zero
   code at trim code 0 came out 21 codes above the transistors' 61 (``model``,
   tt). The deck now charges the plate in steps of 100 fC, 1 ns of 100 uA
   every 4 ns, reads the level at the end of each pause, and goes on to
   6.6 pC (2.5 V at tt), past the end of a period at trim code 31.

Switched-off cell left off the plate
   With the charge run fixed, the model's span at trim code 0 read 787 codes
   against the transistors' 797 (``model``, tt). The charge run has no cell,
   but once the window closes the cell's switched-off drain hangs on the
   plate through the search, about 41 fF at VCM, and takes its charge as the
   plate rises from the window's end to VCM. While the switch is on the same
   junction is charged from the cascode drain, so it takes nothing from the
   ramp, and only the gate overlap of about 13 fF does. The cell deck now
   ramps the plate with the switch off as well, and the model subtracts that
   charge from the window's end level to VCM. The span then read 797.

Noise bench lost its operating point with the held node
   A comparator enabled in ``noise.sp`` for its hold capacitance, its held
   node tied to VCM by 1 TOhm, lost the deck's operating point at ss_cold
   (clean-clone CI run of commit 4d836da), and the ``model`` bench with it.
   The comparator there now stays parked, where the closed hold switch adds
   only a conductance to the admittance that the deck reads, and the bench
   read 7.76 to 8.28 ps at the four corners (signoff sim, schematic).

Threshold without the comparator's join
   With the comparator's input off the plate in the charge run, the model's
   zero code at trim code 0 read 101 against the transistors' 82 and the
   full code 898 against 878 (``model``, tt, signoff sim, schematic). The
   charge run now also enables a second comparator onto a plate held at
   VCM and integrates what it takes, 21.0 codes, and steps that plate 10 mV
   for the 329 fF that the joined input adds to the offset's charge. The
   model then read 877 against 878.

Zero window scaled from one trim code
   The model first ran the zero window at trim code 16 and scaled its charge
   with the cell current. The stop path's stage is starved from the cell's
   mirror, so its excess grows as the current falls (1.149 ns at code 16,
   1.262 ns at code 0, tt) and the window's charge stays nearly the same.
   Scaled, it read 169 fC at code 0 against 185 fC run there, and the full
   code at trim code 0 read 2, 4 and 3 codes below the transistors at tt,
   ss_hot and ss_cold (``model``). The deck now runs the zero window at
   codes 0 and 31, and the model takes both the charge and the width
   linear in the trim ratio between them.

Bit weights that took the reset's tail
   The first linearity runs used the model's weights deck, which steps bit 9
   at 5 ns and each lower bit 10 ns later, at ``reltol=1e-4``. Without
   mismatch it read code 512 as missing (``linearity``, tt), with bit 9 at
   511.34 steps. In that deck the top plate's reset fights the source that
   holds the plate at VCM and lifts ``vrefn``, which comes back with a time
   constant near 1 ns and was still moving the bottom plates when bit 9's
   window opened at 4.5 ns. That took about 0.5 LSB from bit 9. Scratch
   copies of the deck placed the rest. With the steps 30 ns apart the
   MSB transition was 0.79 LSB wide, because each bit's charge still came
   out up to 0.1 LSB off at ``reltol=1e-4``, and at ``1e-6`` it was 0.99 LSB
   wide with the steps 20 or 30 ns apart. The weights deck now steps bit 9
   at 20 ns and each bit 20 ns later at ``reltol=1e-6``, for about 15 s of
   CPU at tt, and the linearity bench read 0.018 LSB of DNL at tt without
   mismatch.

Layout
------

Tap ring corners
   The first tap rings were four PCell strips abutting at the corners. The
   kit's DRC deck found the two strips' contacts and Metal1 too close at each
   corner (Cnt.b, M1.b) and the NWell only 0.5 um around the ntap ring, where
   0.62 um is needed inside ThickGateOx (NW.e1). With the side strips pulled
   back 0.5 um, the ntap strips' buried layer was still closer than its
   1.5 um spacing (NBL.b) (``drc`` of the amplifier's configuration). The
   side strips now stop 2 um short of the top and bottom ones, Metal1
   bridges the gaps, and the NWell reaches 1 um beyond the ring.

Operating points with the extracted blocks
   With the amplifier extracted, the boost bench found no operating point
   for the switch-off state at tt. Gmin stepping and source stepping both
   failed, where the schematic converged by gmin stepping (``boost``, tt,
   extracted amplifier). The two netlists differ only in the order of the
   devices and in the split halves of the matched pairs. The bench now puts
   a 1 TOhm shunt on every node (``rshunt=1e12``), as the channel and window
   benches do, and reads 71.0 degrees at tt against 72.7 degrees on the
   schematic. The window charge bench lost its operating point the same way
   at ss_cold and 3.0 V with both blocks extracted (``window_charge``), and
   converges with the same shunt.

Run time
--------

Conversion over its CPU aim
   A conversion took about 112 s of CPU at tt against the 60 s aim. We ran
   the channel deck at tt once with ngspice's statistics and its whole time
   vector. It took 16975 timepoints and rejected 5223 more, with 74952 Newton
   iterations, and 79 % of the analysis time went into evaluating the 466 MOS
   devices, 13 % into factoring and 3 % into solving. A search period costs
   about 300 timepoints and an idle one about 140, of which 60 sit at the 0.5
   ns maximum step. In the first conversion (zero, trim code 16), 24 % of the
   timepoints fall in the nanosecond after a rising edge, 33 % in the 1.4 ns
   after a falling edge and 14 % at the maximum step. Taking, for each step,
   the node with the largest second difference as the one that limits it, the
   comparator limits 34 % of the steps, the window 23 %, the clock's
   down-shifter 17 %, the array 10 % and the up-shifters 7 %. Within the
   search the comparator limits half of the steps, spread over its strobe
   edge, its 4 to 8 ns decision and its reset, and the weak tail that sets
   that decision time is what keeps its offset off the code and the supply
   (see Comparator).

   Two changes did not pay. Clock edges without breakpoints (a raised-cosine
   source with the same slope at half swing) gave 4667 timepoints against
   4723 and 6 % more CPU, and moved the zero code from 56 to 55. A 1 ns
   maximum step saved 7 % of the timepoints but only 5 % of the CPU, and a 2
   ns one lost the tracking stage (see below). Neither step was kept, so no
   accuracy option changed.

   What was kept: the whole-channel decks use KLU, which gave the same zero
   code with 13 % less CPU in the first conversion, and the channel deck
   requests each conversion two periods after the last one is done, as the
   command benches do, instead of three to four. The channel bench at tt then
   read the same figures as before (zero 56, 15 ns 491, full 963, span 907,
   0.9847 mW, early event flagged) in 563 s of CPU, against 626 s for the old
   deck run beside it. At ss_cold it read 396 codes for the 15 ns interval
   and flagged the early event, as in the clean-clone CI run. The late-event
   bench no longer converts a zero interval after its last event only to let
   a late window finish, and runs one extra period instead (5 to 4
   conversions). At ff_cold it read the same codes as before (41, 23, 902 and
   899) in 633 s against 807 s. The trim converts the 15 ns interval with the
   first code it computes, which is usually the final one, and a neighbour
   step converts zero and full only. At tt the neighbour step wins, so the
   trim bench still converts 8 times, and it read the clean-clone CI run's
   figures (zero 54, span 906 at code 14, 15 ns 432.12) in 1311 s. The supply
   bench, 12 conversions at tt, read 435, 435 and 436 codes at 3.0, 3.3 and
   3.6 V, 1 LSB of drift as in that run, in 1974 s. The kickback and offset
   benches, whose decks did not change, read 0 codes of drift at tt (59 and
   493 at 3.3 V) and -0.593 to 1.62 mV over the ten samples, as in that run.
   The conversion is still above 60 s, and ``channel-cpu`` stays pending.

Operating point lost with KLU
   With KLU the whole channel's operating point failed at ss_cold with trim
   code 0, at 3.0, 3.3 and 3.6 V, after gmin and source stepping, where the
   default solver finds it. At trim codes 16 and 31 there, and at every
   supply and at codes 0, 16 and 31 at the other three corners, it converged
   (the first nanosecond of the channel deck). The command benches try KLU
   first and repeat a run whose operating point is lost with the default
   solver and then with the 3 TOhm shunt, at the cost of about 35 s for the
   failed attempt. The channel deck has no second attempt. It converges with
   KLU at all four corners at trim code 16, and ``.option klu`` is the line
   to remove if a later netlist loses it.

Larger steps lost the tracking stage
   With a 2 ns maximum step the channel deck stopped at tt with timestep too
   small at the tracking stage's source node (``xwin.tail``), on the first
   clock edge that reached it after the window's reset was released. A 0.5 ns
   step does not show it, and the decks keep 0.5 ns.

Looser tolerance moved the window charge
   The third attempt at the conversion's CPU aim was a looser ``reltol`` in
   the whole-channel decks, which thins the time steps everywhere at once.
   We ran scratch copies of the channel deck with ``reltol`` at 2e-4 and 5e-4
   against 1e-4, gear kept, at tt and ss_cold, with the cell and the
   amplifier extracted as in every channel bench. Each copy had a 0 V source in
   series with the cell's output, and its current was integrated in the deck
   by a current-controlled source into 1 pF, which left the time steps of the
   1e-4 run exactly as they were. A window's charge runs from the release of
   ``top_rst`` to 2 ns before the first rising clock edge after the window
   closes. A looser tolerance was to be kept only if every code held and
   every window charge moved by less than 0.05 LSB (0.26 fC).

   =======  =======  ==========  =======  ==============  ========================
   corner   reltol   timepoints  CPU (s)  codes           charge moved, zero, full
                                          (zero, full,    and 15 ns (LSB)
                                          15 ns)
   =======  =======  ==========  =======  ==============  ========================
   tt       1e-4     21613       638      63, 972, 499    (38.65, 931.98, 467.48)
   tt       2e-4     17116       536      63, 972, 499    +0.026, +0.057, +0.002
   tt       5e-4     12661       421      63, 972, 499    +0.007, -0.045, -0.058
   ss_cold  5e-5     27823       859      72, 898, 468    -0.029, +0.033, +0.034
   ss_cold  1e-4     21987       681      72, 898, 468    (46.23, 938.02, 474.29)
   ss_cold  2e-4     17310       538      72, 898, 468    +0.079, +0.008, +0.022
   ss_cold  5e-4     12577       390      72, 898, 468    +0.031, +0.069, -0.029
   =======  =======  ==========  =======  ==============  ========================

   The rows at 1e-4 give the charges themselves (LSB of 5.2 fC). The CPU is
   for the four conversions of one run, with two runs side by side on a
   shared machine. Every code held, and every run flagged the early
   event. But 2e-4 moved the full window's charge by 0.057 LSB at tt and the
   zero window's by 0.079 LSB at ss_cold, and 5e-4 moved the 15 ns window by
   0.058 LSB at tt and the full one by 0.069 LSB at ss_cold, so the decks keep
   1e-4. The moves do not shrink steadily as the tolerance tightens, and 5e-5
   moved the charges by up to 0.034 LSB from 1e-4, so part of each move is
   the reference's own error. Integrating the saved current after the run
   with the trapezoidal rule showed moves of up to 0.2 LSB that the in-deck
   integral did not, because the saved record is too sparse over the switch
   edges, so only the in-deck figures are used.

   The channel bench at tt (``signoff sim`` on one core) took 704 s for the
   deck as kept and 576 s for the same deck at 2e-4 run beside it, 176 and
   144 s a conversion, with the same figures (zero 63, 15 ns 499, full 972,
   span 909, 1.017 and 1.018 mW, early event flagged). Even 5e-4 saves only
   about 40 %, which would leave a conversion at about 65 s on the quieter
   machine of the first measurement, so no tolerance reaches the aim on its
   own, and ``channel-cpu`` stays pending.

Where the block benches spend their time
   We took the block benches' time from ngspice's statistics and from the
   timepoints of their records, at tt (``window``, ``kickback`` at 3.3 V
   and ``window_charge`` at 3.0 V). Every run in this and the following
   entries had the cell and the amplifier extracted and the other blocks as
   schematics, as in the clean-clone CI run. In the window and kickback
   decks the device evaluation takes about 85 % of the analysis time (240
   of 281 s in the window deck with KLU, 75 of 89 s in one kickback run),
   with about 4.3 Newton iterations a timepoint and a fifth of the
   timepoints rejected. The window deck spends 141 timepoints on an idle
   period, at its 0.5 ns maximum step and the clock's edges, and 200 to 450
   on a period with the window released. In the window charge deck the
   seven clocked periods of a slot take about 1560 of its 1650 timepoints
   and the six quiet periods about 95. In the kickback deck the twenty
   search periods take about 8000 of the 10246 timepoints, and the idle
   periods before each search are the logic's start request, warm-up and
   arming after the channel's two-period gap. Little idle time is left, and
   most of the time goes into the periods that the figures come from.

   We hold the figures that signoff judges to these moves: codes, counts and
   flags exactly, the legs to 0.05 ps (under 1 % of the 6.5 ps margin of the
   worst sample in the clean-clone CI run), the clock gate's level to 1 mV
   (its margin is 0.497 V) and the zero window's charge error to 0.01 LSB
   (5 % of its 0.20 LSB margin).

Window samples ran the whole deck
   Only the legs row of the window bench is sampled, and it reads the zero
   and measure slots. Each of the ten samples at tt still ran all four
   slots over 34 clock periods, about 290 s apiece and 2900 of the bench's
   4064 s in the clean-clone CI run. The bench is now a command that runs
   the same deck. When the header reads the kit's mismatch libraries, the
   run stops after 15 periods, once the measure slot's window has closed,
   the clock gate's measures are left out, and the bench prints the two
   widths and the legs. A ``signoff sim`` run with two samples at tt showed
   that signoff accepts such samples and judges the legs row on them, with
   the held-event and clock-gate rows judged on the nominal run as before.
   The nominal run also ends one period earlier, half a period after the
   held slot's reset, where nothing is measured.

   ==========  ===========  ===========  ==========  ==========
   run at tt   legs before  legs after   timepoints  timepoints
               (ps)         (ps)         before      after
   ==========  ===========  ===========  ==========  ==========
   sample 1    1.56062      1.56060      8828        4020
   sample 2    -2.65347     -2.65345     8889        4037
   sample 3    1.11542      1.11542      8826        4011
   nominal     0.38309      0.38309      8797        8657
   ==========  ===========  ===========  ==========  ==========

   The nominal run at tt read the same clock gate levels (2.503 mV at
   worst), widths and held-event count as before, and so did the nominal
   runs at ss_hot, ss_cold and ff_cold, to the last printed digit (legs
   -0.4556, -1.6296 and 0.6505 ps, clock gate 1.749, 2.516 and 2.925 mV, no
   held-event window). The three samples and the nominal run at tt took
   673 s of user time against 984 s (``signoff sim --samples 3 -j 1``). The
   nominal run alone took 238 against 288 s, although it lost only 1.6 % of
   its timepoints, so the machine's load moves these CPU figures by 15 % or
   more, and the timepoints are the firmer measure. In the clean-clone CI
   run the bench should take about 2500 s against 4064 s.

KLU in the block benches
   We tried KLU in three block benches and kept it in none. In the window
   deck at tt it saved 15 % (245 against 288 s) with the same nominal
   figures (legs 0.3831 ps in both). In legs-only runs of the mismatch
   samples, however, sample 1 read 1.4357 ps against the 1.5606 ps of the
   whole deck without KLU, and sample 2 -2.6467 against -2.6535 ps. The
   same legs-only run of sample 1 with the default solver read 1.5610 ps,
   so the move was the solver's. In the window charge deck at tt KLU saved
   9 % (475 against 520 s for both supplies), but the zero window read
   0.2674 against 0.2728 LSB at 3.0 V and 0.2304 against 0.2120 LSB at 3.6
   V, a move of 0.018 LSB. In the kickback runs at tt it saved nothing (109
   against 76 s at 3.0 V and 103 against 88 s at 3.3 V, on a loaded
   machine), with the same codes and charges within 0.002 fC. The three
   decks keep the default solver.

Shorter window slots moved the legs
   We reset each window slot 1.5 periods after its closing edge and changed
   ``sel_clk`` a period later. This kept four periods from each reset to the
   next arming but put the slots six to eight periods apart, 27 periods in
   all against 34. With KLU in both runs at tt, it took 230 against 245 s,
   but the legs moved from 0.383 to 0.476 ps and the full window's excess
   from -3.245 to -3.187 ps. The time from a window's closing to the next
   arming fell from 8.5 to 5.5 periods. The move is above the 0.05 ps we
   allow, so the slots stay nine periods apart.

Offset steps parsed the deck again
   Each of the fourteen bisection steps of the offset bench set its level
   with ``alterparam`` and a ``reset``, which parses and expands the whole
   deck again before the step's own operating point. The steps now move
   ``vrn`` with ``alter``, and the mismatch draws stay those of the first
   parse. The ten samples at tt read exactly the same figures as before
   (offset -0.593 to 1.62 mV, the resolution and the last step's plate
   level), in 214 s of user time against 244 s, the two runs side by side.

Trim reach solved one operating point twice
   A trim reach sample took about 22 s at tt, most of it in four operating
   points. Direct Newton fails on each, and dynamic gmin stepping then
   takes about 2000 iterations, against 1478 for the 633-point transient.
   The operating point at code 31 was solved twice, once on its own for the
   high current and again at the start of the transient. The deck now reads
   the high current from the transient's first point. At tt the ten samples
   read exactly the same figures as before (margin 12.501 to 15.275 steps,
   the three currents, the full-scale charge and the spans), in 200 s of
   user time against 252 s. The thirty samples at ss_hot, ss_cold and
   ff_cold also read exactly the same figures, five of them still short of
   the row as in the clean-clone CI run (worst -1.14 steps at ss_cold,
   sample 1).

   Codes 16 and 31 were also set with ``alterparam`` and a ``reset``, which
   parse and expand the deck again. The trim sources are now set with
   ``alter``. The three currents came out the same in all forty samples,
   but the full-scale charge moved by 0.01 to 0.09 fC in five samples at
   ss_hot and ss_cold, and their margins by up to 0.0022 steps. We hold the
   trim reach margin to 0.01 steps (1 % of the one-step limit), and no
   sample changed its side of the limit.

   ================  ============  ============  ===========  ===========
   sample            margin        margin        full scale   full scale
                     before        after         before (fC)  after (fC)
                     (steps)       (steps)
   ================  ============  ============  ===========  ===========
   ss_hot sample 7   1.98364       1.98584       5828.64      5828.55
   ss_hot sample 10  2.96709       2.96587       5827.12      5827.17
   ss_cold sample 2  2.47641       2.47617       5824.50      5824.51
   ss_cold sample 8  1.55985       1.55960       5826.38      5826.39
   ss_cold sample 9  4.04283       4.04307       5826.94      5826.93
   ================  ============  ============  ===========  ===========

   At tt the ten samples read the same figures as before and took 169 s of
   user time against 204 s for the deck before both changes, the two runs
   side by side.

   Two solver options did not pay. With ``itl1=1000`` direct Newton still
   failed and the run took 35 s. With ``noopiter``, which skips the direct
   attempt, it took 21.3 against 21.8 s, and the full-scale charge moved
   from 5304.96 to 5305.03 fC.

Neighbour step and model fit in the trim bench
   The README counted eight conversions for the ``trim`` bench at tt, with
   the neighbour step winning, in 1311 s of CPU. That run came before the
   trim mirror went back on its law (see Trim step from code 15 to 16
   backwards). The mirror then ran at 0.854 and 1.137 of code 16 at codes 0
   and 31, against the law's 0.877 and 1.116, so the law's steps were short
   and the computed code missed by more than half a step. With the mirror
   back on the law, the computed code was kept at all four corners of the
   clean-clone CI run of commit 8cc8752 (codes 15, 27, 28 and 2 with spans of
   901, 897, 901 and 899). ``signoff sim`` of the bench at tt on commit
   2133356 converted five times and read zero 61, 797 codes at code 0, 901
   at code 15 and 432.52 for 15 ns, in 429 s of user time. Of that, the
   model's cell, array, weights and zero-window decks took 68 s of wall time,
   run only to print ``model_trim_code``, which the ``model`` bench prints as
   well from its own fit of the same model.

   The law still sits above the mirror as drawn. The ``trim_law`` bench
   (``make trim-law``, an operating point at each code with the cell and
   amplifier extracted, 36 s at tt on commit 9b2d3d7) puts the current at
   every code over that at code 0 below the law by up to 1.2 codes of a span
   near 900, 0.8 at code 15. Scaled by those ratios, the spans at code 0 of
   the CI run predict 901.4, 897.5, 900.1 and 899.3 codes at the codes set,
   against 901, 897, 901 and 899 measured, within the codes' rounding. The
   law predicts 902.2, 898.4, 901.1 and 899.6.

   The procedure now takes the mirror's ratios from that bench and sets the
   code whose predicted span is nearest 900. It converts at that code only
   where the prediction, with one code allowed for the rounding of the span
   at code 0, may be more than half a step off, and tries the neighbour as
   before when the span converted there is off by more than half a step.
   The ``trim`` bench reads zero, full and 15 ns at the final code and
   converts only what the procedure has not, so it converts five times
   where the code is kept, and seven or eight with a neighbour. It fits no
   model, and ``model_trim_code`` is the ``model`` bench's figure alone. That
   bench at tt then read code 15, as the trim bench's fit did in the CI run,
   and the full code 1 LSB from the transistors', in 260 s (``signoff sim``
   of commit 6e3a29a).

   At tt the bench then read the same figures in 365 s against 429 s, five
   conversions in both (``signoff sim`` of commit 9b2d3d7). The run before
   had the ``supply`` bench beside it and the run after a block bench, with
   other simulations on the machine throughout. At ss_hot, 726 codes at code 0 put code 27
   at 897.5, too near the half step of 3.2 codes to skip the check, so the
   bench converted zero, full and 15 ns at code 27, read a span of 897 and
   kept it. It read zero 71 and 432.44 for 15 ns, the figures of the CI run,
   in five conversions and 322 s (``signoff sim`` of commit 9b2d3d7).

Supply bench converted a full period its rows do not read
   ``signoff sim`` of the ``supply`` bench at tt on commit 2133356 converted
   nine times in four runs: zero and full at code 0, zero, full and 15 ns at
   code 15, and zero and 15 ns at 3.0 and 3.6 V. The full period at code 15
   served only the procedure's check of the code it had set. With the
   mirror's ratios the procedure skips that check where the law lands, and
   the bench reads zero and 15 ns at 3.3 V at the set code from the
   procedure's own run where there is one. It converts eight times in four
   runs where the law lands, nine where the set code is checked and kept,
   and eleven or twelve with a neighbour. The 15 ns conversion at a checked
   code goes into the check's run, so it is left unread only when the
   neighbour wins. At tt the bench read the same figures (code 15, 432, 433
   and 432 codes at 3.0, 3.3 and 3.6 V, 1 LSB of drift) in 547 s against
   648 s, eight conversions against nine (``signoff sim`` of commit 9b2d3d7,
   with a block bench beside it, and the ``trim`` bench beside the run
   before).

   At ss_hot the trim at 3.3 V moved from code 27 to 28, and the drift from
   1 to 0 LSB (``signoff sim`` of commits 2133356 and 6e3a29a, nine
   conversions in 586 and 606 s). Both runs read 725 codes at code 0, which
   sits almost midway between two codes. The linear law put code 27 nearest,
   and its span of 898 was kept. The mirror's ratios predict 896.2 at code
   27 and 902.6 at code 28, so the procedure checked code 28, read 903 and
   kept it. Both spans are within half a step of 900 (3.2 codes there). At
   code 27 the 15 ns interval read 431, 431 and 430 codes at 3.0, 3.3 and
   3.6 V, and at code 28 it read 433 at all three.

Block benches past their last figure
   We ran the block benches at tt one at a time, with other simulations on
   the machine (``signoff sim`` of commit 2133356). In user time, ``ramp`` took 7.5 s,
   ``boost`` 5.5 s, ``offset`` with its ten samples 84 s, ``trim_reach``
   with its ten samples 67 s, ``window_charge`` at both supplies 240 s and
   ``window`` with two samples 189 s. Each of their runs ends within half a
   period of the last point its post reads, with three exceptions that stay.
   ``ramp`` runs 4.6 ns of its 75 ns past the window's close, and its
   printed ``ramp_end_v`` is the plate's highest level over the whole run.
   ``startup`` takes its final current from the end of its 4 us record, so a
   shorter record would move the figure it settles to. The ``noise`` window
   deck runs 18 ns past its comparator's strobe, which must cover the
   slowest decision of any corner.

   Five changes were measured on commit 9b2d3d7. The ``offset`` steps saved
   only their four signals and stopped at 33 ns, where the decision is
   read, and took 86 s, with the low decision level printed at 0.74 nV
   against 0.77 nV. The ``boost`` bench turned its switch off with ``alter``
   instead of a reset and took 5.9 s. Neither paid, and both decks are as
   they were. ``trim_reach`` saving only the two currents and the supply
   it reads took 70 s, ``window_charge`` without the cascode drain that no
   post reads 248 s, and the two ``window`` samples without the clock
   gate's signals 175 s.
   Each read exactly the same figures, and the saves are kept because
   nothing reads what they left out. The earlier CPU figures of these
   benches in the README came from a loaded machine, and little time is left
   outside the periods that their figures come from (see Where the block
   benches spend their time).
