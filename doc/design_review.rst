Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported only faults they could show.
A second reading of the plan and the specification added cases C1 to C4.
The table keeps each failing case, how serious it is, what was done, and the
bench and corners that now cover it. Benches are those of ``signoff/rowtick.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_cold with the low capacitor corner the full conversion at trim
       code 16 saturates, so a trim taken from it lands outside 892 to 908.
       At ss with a mirror error of -2 % the untrimmed span is out of the
       trim's reach.
     - high
     - The trim converts zero and full at code 0, where no corner can
       saturate, computes the code, converts again and steps once if that
       lands closer. The logic sets ``saturated`` for a search that ends at
       0 or 1023, and every bench treats that conversion as failed. The
       every-corner function row reads the zero-referenced 15 ns code.
     - ``trim`` at every corner, ``channel`` at ff_cold (prints
       ``full_saturated``), the RTL testbench's saturation cases.
   * - R2
     - Two separate 10-bit conversions round independently, and an iref pin
       on a PMOS diode at VDDA moves the current by 6 % across the supply
       range with a 1 MOhm source.
     - high
     - IREF enters a cascoded NMOS diode stack at VSS (pin near 1.6 V). The
       NMOS transfer to the PMOS mirror is cascoded, so its output does not
       follow VDDA.
     - ``supply`` at every corner, 1, 1, 0 and 1 LSB at tt, ss_hot, ss_cold
       and ff_cold (clean-clone CI run of commit d7ae48d, schematic, cell and
       amplifier extracted).
   * - R3
     - With the switch gate at VSS the switch leaves saturation above about
       1.1 V and the cascode drain follows the top plate.
     - high
     - The switch and its dump twin are driven between VDDA and a replica
       on-level (``von``), which holds the cascode drain 0.55 V below VDDA,
       so the switch stays saturated up to the end of the ramp.
     - ``ramp`` (prints ``cascode_drain_swing_mv``) at every corner.
   * - R4
     - ``ramp`` at code 16 never reaches 2.2 V at the ss corners, and the stack
       had 50 mV of slack at 168 uA and 3.0 V.
     - high
     - ``ramp`` runs at code 31 and fails unless the top plate passes 2.25 V.
       The stack is sized for 168 uA at 3.0 V.
     - ``ramp`` at ss_hot and ss_cold.
   * - R5
     - A plain gate-delay stop-path excess shrinks at ff_cold and grows at
       ss_hot, moving the zero code and the end of the ramp.
     - high
     - VCM sits 501.5 top-plate LSBs above VREFN, adding 10 codes with no
       charge. The excess is a current-starved stage loaded by a cap_cmim
       and biased from the trimmed mirror, so its charge tracks the cell.
       It is 1.2 ns rather than 0.3 ns (see C4).
     - ``trim`` (``zero_code``) at every corner. ``make mismatch-zero``
       converted a zero interval at ff_cold in ten mismatch samples and read
       48 to 50 codes (commit ab5b254, cell and amplifier extracted).
   * - R6
     - An event 3 ns before r0 reached the stop latch before the start, so the
       window never opened or ran backwards, with ``no_event`` low.
     - high
     - Measure mode now opens the window with the event (see C1). An event
       before the window is armed is ignored by the edge-triggered start
       latch, and the conversion ends with ``no_event`` when ``start`` is
       released.
     - ``channel`` case with the event 3 ns before the arming edge, which must
       give ``no_event`` (``early_event_no_event``).
   * - R7
     - The 1 to 15 mirror passes the reference diode's noise to the cell.
     - medium
     - The source gate is filtered by 16 kOhm and 10 pF. A switch shorts the
       resistor until a timer started by the bias lets go, 680 to 790 ns
       after ``en``, and a start-up branch that copies the reference ten
       times over, trim included, charges the filter meanwhile.
     - ``noise`` and ``startup`` at every corner. ``noise`` estimates 7.76
       to 8.28 ps and ``startup`` settles in 1.02 to 1.26 us (clean-clone CI
       run of commit d7ae48d, schematic, cell and amplifier extracted).
   * - R8
     - A parasitic CpL on the LSB-half node adds CpL/Cu to every step at an
       MSB-half boundary.
     - high
     - The bridge is one unit plus CpL/31 for an estimated 11 fF, and the
       LSB node carries only the reset switch and short wiring.
     - ``linearity`` in ten mismatch samples at tt, its weights run with
       the LSB node's 8 fF of wiring and reset switch. The LSB half reads
       -0.080 to +0.134 LSB against 31/32 of an MSB unit
       (``lsb_half_error_lsb``) and the DNL at most 0.474 LSB (``dnl``, tt
       sample 9, code 512), in the clean-clone CI run of commit d7ae48d with
       the cell and amplifier extracted.
   * - C1
     - Measure mode fixed r0 at ``start`` and accepted only an event before
       r1, so an echo whose clock period is not known in advance was lost
       about 12 times in 13.
     - high
     - In measure mode the channel stays armed while ``start`` is high. The
       event opens the window and the next clock edge closes it, then the
       search runs.
     - ``channel`` (15 ns case, the event arrives two periods after arming),
       ``trim`` and ``supply`` (15 ns conversions), RTL testbench (events
       after up to 40 periods).
   * - C2
     - The 1 MOhm bench source takes about 9 % of IREF at a 0.9 V pin, and
       tuning the mirror to pass would ship a part that cannot be trimmed
       with a real reference.
     - high
     - Benches drive iref as 10 uA with 20 MOhm in parallel, as a cascoded
       reference would. The mirror ratio stays nominal. The pin sits near
       1.6 V, so the bench takes 0.8 % of IREF, a fixed share that the trim
       removes.
     - Every bench with the bias.
   * - C3
     - The start-up row measured settling to the cell's own final value, so a
       start-up into a wrong, latched state would pass.
     - medium
     - ``startup`` also prints ``current_error_pct``, the final current
       against the trim law for the current that enters the pin, and a row
       of this project's configuration holds it to 1 %.
     - ``startup`` at every corner.
   * - C4
     - A 0.3 ns stop-path excess is shorter than the start latch's clock to
       output at ss_hot, so r0 could be missed in zero mode.
     - high
     - The excess is about 1.2 ns. VREFN and VREFP moved down by 0.15 V
       (0.45 and 2.29 V) so that the full-period ramp ends near 2.1 V and
       the ramp's turn-on has settled before 0.6 V. VCM is 1.224 V, 501
       top-plate LSBs above VREFN with the comparator's input included.
     - ``channel`` and ``trim`` zero conversions at every corner.

Second round: the channel on transistors
----------------------------------------

Once the channel converted at every corner, its waveforms and the plan for
corners, layout and the model were read again by a reviewer with no part in
them. These are the cases, with what has been done so far.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a 0 V source between the cell and the top plate (tt, trim code
       16), a 1.2 ns window delivered 20.9 fC less than current times width
       and a 15 ns window 11.9 fC more. The zero window closed inside the
       cell's opening transient, so the zero code was not a measurement's
       offset.
     - high
     - The dump pull-up is half of the switch pull-down. Each gate has a
       break-before-make pair of NAND gates, because the window's
       ``chargeb`` leads ``charge`` by a gate delay and each gate's pull-up
       and pull-down to ``von`` conducted together for that delay. A 46 fF
       cap_cmim on the switch pull-down's drive takes about a third of the
       switch gate's charge back out of ``von`` as the switch turns on.
     - ``window_charge`` at every corner and at 3.0 and 3.6 V, within
       0.5 LSB.
   * - S2
     - Both edges of a window push ``von`` up by about 70 mV, and it was
       still 7 mV high 270 ns later, so a conversion soon after another
       started from a different on-level.
     - medium
     - The replica runs at 50 uA through 11 kOhm, so ``von`` recovers in
       about 60 ns, and the break-before-make drivers (S1) keep the crowbar
       current out of it. It is 0.6 to 3.2 mV high 270 ns later. A faster
       replica bent the charge law of the measure windows. The closing
       edge's gate charge is not returned yet.
     - ``window_charge`` prints the step and the residue. ``trim`` and
       ``supply`` convert back to back.
   * - S3
     - The supply row read 3 LSB at three corners, while the cell's
       short-window charge moved by 0.2 LSB from 3.0 to 3.6 V.
     - high
     - Block benches placed the cause. The window's measure width minus its
       zero width moves by at most 1.6 ps over supply (``window``), and the
       cell's 15 ns charge referred to the zero window by at most 0.2 LSB
       (``window_charge``). The comparator's trip point followed the code
       and VDDA through the bottom-plate drivers' impedance (``kickback``:
       437, 438 and 439 codes at tt from fixed charges). A 0.5/1 um tail
       switch spreads the pair's drain current over 4 to 8 ns, and the same
       charges then read 434 at every supply.
     - ``kickback`` (``kickback_drift``) and ``supply`` at every corner.
   * - P1
     - 18 to 24 conversions a corner at 137 s of CPU each take 21 to 27
       minutes on 8 cores, with more benches still to come.
     - high
     - The window's clock is gated off while no window can open, and the
       logic releases the window's reset two periods before arming. The
       whole-channel decks use KLU, the channel deck has the command benches'
       two-period gaps, the late-event bench runs one conversion fewer and a
       neighbour trim step converts no 15 ns interval unless it wins. A
       conversion now takes about 100 s of CPU at tt, so the 60 s aim is
       still open.
     - README run-time table, ``channel-cpu`` in ``signoff/pending``.
   * - P2
     - A line through windows that end at different top-plate voltages also
       measures the ramp's bow, and the comparator's input was missing from
       the array's load.
     - medium
     - ``window_charge`` fits a quadratic through four measure windows and a
       full one, with the comparator on the top plate.
     - ``window_charge``.
   * - P3
     - The model's top-plate capacitance from an ``.ac`` run at one voltage
       misses the comparator's input, which adds 0.25 to 0.5 pF that depends
       on the plate's level, so the 500 LSB of charge between VREFN and VCM
       comes out wrong by up to about 19 LSB.
     - high
     - The ``model`` bench charges the array, with the comparator attached
       and its strobe off, from reset to 2.5 V in settled steps of 100 fC
       and reads the charge to VCM from that curve. The cell's switched-off
       drain, which sits on the plate through the search, is measured in the
       cell's own run and added.
     - ``model`` at every corner against a zero and a full conversion at
       trim code 0 on transistors (``model_agreement``).
   * - P4
     - A bridge left at one plain unit moves the DNL by about 0.12 LSB, which
       ten mismatch samples do not push past 0.9 LSB, so as a planted fault
       it would not be caught.
     - medium
     - The model's planted fault doubles the unit of bit 0 in the LSB half,
       which makes missing codes.
     - ``linearity`` with ``tests/faults/lsb_unit_doubled.patch``.
   * - P5
     - Extraction covers only the inside of a drawn block, so the routes
       between blocks would lose their estimated loads.
     - medium
     - The estimates of ``ns``, ``vcg``, ``top`` and the other routes stay in
       the top level and in the benches, and the charge cell and boost
       amplifier configurations include the blocks that stay schematic.
     - ``ramp`` and ``boost`` in all three configurations, with the charging
       cell and the boost amplifier drawn and extracted. ``ns``, ``vcg`` and
       ``top`` keep their estimates in ``analog/rowtick.spice`` and in the
       ``ramp`` and ``boost`` decks.
   * - N1
     - The time-noise estimate left out the window and assumed a 1 ns
       integration time for the comparator.
     - low
     - ``noise`` adds the jitter of the input buffers, multiplexer, tracking
       stage and stop latch from ``.noise`` at their crossings, and takes the
       comparator's integration time from its own transient. It prints which
       parts the estimate holds.
     - ``noise`` at every corner.

Review of the clock gate and the comparator tail
------------------------------------------------

The window's clock gate with its two-period warm-up, and the comparator's
weaker tail, change how a conversion runs, so they were given to a reviewer
with no part in them, who worked cases by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The channel bench's early event rose 65 ns before the arming edge
       once arming moved two periods later, so the case could no longer
       fail.
     - medium
     - The event now rises 3 ns before the arming edge and is still high
       across it.
     - ``channel`` (``early_event_no_event``) at every corner.
   * - G2
     - The weak tail takes 10.6 ns to decide at ss_hot and 3.0 V. With about
       1 ns more to the output latch, a clock high for less than about 12 ns
       would end the decision early and keep the previous bit, with no flag.
     - medium
     - The datasheet asks for a clock high for at least 13 ns. The benches
       run at 49 % duty, and ``kickback`` converts its two charges once more
       with a 13 ns clock high at 3.0 V.
     - ``kickback`` at every corner: ``decision_slack`` (the slowest
       decision at least 1 ns before the falling edge, 1.00 ns at ss_hot)
       and ``clock_high_minimum`` (no code may change). The second is open
       at ss_cold, where the zero charge sits at a code edge and the
       threshold moves with the clock's duty (design notes, Threshold that
       follows the clock's duty).
   * - G3
     - An event that lands in the stop latch's setup window can leave
       ``closed`` metastable, and the clock gate, which reads ``closed``,
       could then pass a second stop edge and close the window 2 to 3 ns
       late. It needs a metastable latch, so it is rare.
     - low
     - The gate reads ``closed`` through a latch that is open only while the
       clock is low, so it changes only in the low phase and ``closed`` has
       half a period to resolve first.
     - ``window`` (``clock_gate_low``, the clock pin level at every turn-on
       and turn-off of the gate) at every corner. ``late_event`` at ff_cold
       covers the ordinary late events. A metastable latch is not simulated.
   * - G4
     - The datasheet still armed at the first falling edge, a design note
       gave the old tail size, and a window comment gave a reason for the
       ungated event buffers that no longer held.
     - low
     - Corrected.
     - Documents.

Third round: the built specification at the transistor level
-------------------------------------------------------------

Once every row of the specification was built, the design was read again as
a designer reads it at a review: the netlists, the waveforms of the cell's
edges and of the SAR search, conversions the project had not run, and the
documents. These are the findings on the comparator and on CI's cost, with
their fixes. The figures of the failing cases come from the design as it
stood before them (cell and amplifier extracted, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Array, comparator, shifters and logic at tt with charges stepped by
       1/6 LSB: code 511 about 0.33 LSB wide and 512 about 1.5 LSB. The
       comparator kicked ``vcm`` by 10 to 14 mV at every strobe and reset,
       and ``vcm`` recovered through its 1 kOhm, 10 pF source while the top
       plate floated, so the threshold followed the bit, the code and the
       clock's duty. The model applied one offset to every decision, so the
       ``dnl`` row could not see it.
     - high
     - An always-on cascoded nmos preamplifier (gain about 9) ahead of the
       StrongARM keeps the latch's kick off both inputs. Its outputs are
       shorted after each strobe, 5.6 to 11.1 ns over the corners, until
       the plate has settled on its next bit. The model takes a threshold
       for each bit, zero unless a run sets it (see the datasheet, Error
       model).
     - ``code_edges`` (0.2 LSB at every corner), ``kickback``,
       ``clock_high``. The codes beside the transitions read within 0.17 LSB
       of one LSB at every corner with the plates switched 0.3 and 1.21 ns
       after the falling edge, worst at ss_cold (code 511), and within
       1/16 LSB at tt, ss_hot and ff_cold (clean-clone CI run of commit
       d7ae48d, schematic).
   * - W2
     - The comparator's tail was starved to 0.5/1 um to spread the kick:
       decisions took 4.6 to 8.2 ns at tt, ``decision_slack`` read 1.003 ns
       at ss_hot against its 1 ns floor, the tail's own mismatch was not
       sampled, and the decisions set half of a conversion's time steps.
     - high
     - The latch behind the preamplifier has a normal 2/0.45 um tail and
       decides in 0.25 to 0.53 ns at tt.
     - ``clock_high`` at every corner (``decision_slack``) and in ten
       mismatch samples at ss_hot (``decision_slack_mismatch``).
       ``decision_slack`` read 11.78, 11.35, 11.85 and 12.04 ns at tt,
       ss_hot, ss_cold and ff_cold, and 11.17 to 11.36 ns in the ten samples
       at ss_hot, and every corner read the same codes at both duties
       (clean-clone CI run of commit d7ae48d, schematic).
   * - W6
     - The clean-clone CI run took 10,050 s of CPU and 33 minutes on 8
       cores, ``supply`` 1,050 to 1,110 s and ``trim`` 670 to 770 s at each
       corner, which on 2 cores is at least 84 of CI's 120 minutes.
     - medium
     - Faster decisions (W2). The trim sets its code from the trim mirror's
       ratios and converts at that code only where the span may miss by half
       a step, the supply bench converts nothing twice, the trim bench no
       longer fits the model, and block runs save only what they read.
     - README run-time table and ``ci-time`` in ``signoff/pending``.
       The clean-clone CI run of commit d7ae48d took 75 minutes and 32,067 s
       of user time on 8 cores. Its runs add up to about 31,600 s, 14,860 s
       of them in the code-edge bench at two logic delays, and to about
       16,700 s without it. Both CI figures stay open.
   * - T1
     - ``vcm`` sampled onto a plain capacitor with a normal tail: the pair's
       falling drains pull charge through their overlap from both inputs,
       but the top plate reaches ground only through the bottom-plate
       drivers, whose resistance follows vdda and the register.
     - high
     - The preamplifier's cascodes keep the latch's swing off its pair, so
       neither input is kicked, and the kick that the driver path would turn
       into a code- and supply-dependent offset does not arise. VCM is held
       on 3 pF for the search, against the pair's slower gate charge.
     - ``supply`` at every corner, ``offset`` driven from the array,
       ``code_edges`` with the transitions near both ends of a period's
       codes (63/64 and 959/960). ``supply`` read 1, 1, 0 and 1 LSB and
       ``offset`` -3.05 to 1.59 mV over ten samples at tt (clean-clone CI
       run of commit d7ae48d, schematic).
   * - T3
     - Extraction keeps every finger as a device, and a code-edge bench
       that bisects 4 transitions by 3 edges in 4 steps costs about 48
       searches a corner.
     - medium
     - ``code_edges`` runs its charges on the array, comparator, shifters
       and logic alone, 15 conversions a transient, and its bisection is
       bounded to ten runs a corner. The second channel stays out of this
       configuration.
     - README run-time table. The bench took about 100 conversions in 9
       runs at every corner and each of its two logic delays, 27 to 34
       minutes of one core each (clean-clone CI run of commit d7ae48d,
       schematic), so it is the longest bench of CI and over the 12 minutes
       allowed at a corner (``ci-time`` in ``signoff/pending``).
   * - L1
     - Plates switched at the routed logic's slow-corner 1.21 ns: bit 8
       decided 3 LSB late at ss_cold.
     - high
     - Stronger plate drivers, VCM held, doubled preamplifier tail, shorted
       after the join.
     - ``code_widths``, ``code_edges`` at 0.3 and 1.21 ns, every corner.
   * - L2
     - Comparator on the ramping plate: 3.2 to 5.7 mV of bend from its
       input device.
     - high
     - Input parked on VCM while the window charges the plate.
     - ``ramp`` in both configurations, every corner: 0.06 to 0.48 mV (CI
       d7ae48d).
