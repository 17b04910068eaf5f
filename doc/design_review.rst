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
     - ``supply`` at every corner. It reads 2 LSB at ss_hot but 3 LSB at tt,
       so the row is open.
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
     - ``trim`` (``zero_code``) at every corner. The mismatch run of the zero
       conversion at ff_cold is not run yet and is listed as pending.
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
       resistor for about 300 ns after ``en``, and start-up branches charge
       the filter meanwhile.
     - ``noise`` and ``startup`` at every corner. ``noise`` estimates 8.3 to
       8.9 ps. ``startup`` reaches the right current but settles in 2.06 to
       2.19 us at three corners, so that row is open.
   * - R8
     - A parasitic CpL on the LSB-half node adds CpL/Cu to every step at an
       MSB-half boundary.
     - high
     - The bridge is one unit plus CpL/31 for an estimated 11 fF, and the
       LSB node carries only the reset switch and short wiring.
     - ``linearity``, not built yet (pending).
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
