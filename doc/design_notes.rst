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
   settling, so ``ramp`` read 3.3 mV at ss_hot. VREFN, VREFP and VCM moved down
   by a further 0.1 V (0.45, 2.29 and 1.3227 V). The ramp now spends about
   3 ns below 0.6 V and reads 0.68 mV at ss_hot. The full-period ramp also
   ends lower, which helps the headroom at 3.0 V.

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
   reference branches at the same current density now charge the filter while
   its bypass is on. ``startup`` reads 1.9 us at tt.

Start-up branch kicked the reference
   The extra branches first had a cascode on the iref pin. Their turn-off
   coupled through its gate and pulled the pin down by 0.2 V, which took
   longer to recover than the start-up it saved. The extra sink now has no
   cascode.

Operating point lost with the start-up branches
   A sink switched at its gate, and a bypass timer fed from the bias, left
   nodes with no defined dc value, and neither gmin nor source stepping found
   the operating point. The sink is now switched in its drain, and the timer
   is ``en`` delayed through a long pmos into a cap_cmim, which has a dc value.

Whole channel
-------------

Window latches at the operating point
   The co-simulated logic's outputs are low until its first step, so the
   window's reset was low at the operating point and its latches had no dc
   state. The operating point of the whole channel failed and its transient
   fallback failed too. The window reset now leaves the co-simulation
   inverted and is inverted back by an XSPICE inverter in the wrapper, so the
   window is held in reset at the operating point.
