Rowtick datasheet
=================

Rowtick converts the time from an event edge to the next edge of the 32 MHz
reference clock into a 10-bit code, with 900 codes for one 31.25 ns period
after trim (34.72 ps per code). It is a hard macro on IHP SG13G2 built from
sg13_hv devices and cap_cmim capacitors, with its control logic on the 1.2 V
supply.

Operating conditions
--------------------

============================  =============================
supply VDDA                   3.0 to 3.6 V
supply VDDD                   1.08 to 1.32 V
temperature                   -40 to 105 C
IREF                          10 uA into the pin (pin near 1.6 V)
VREFP, VREFN                  2.29 V and 0.45 V from outside
VCM                           1.224 V from outside
clock                         32 MHz at VDDA levels, high for at least 13 ns
============================  =============================

Ports
-----

======================  =========  ======  =======================================================
port                    direction  level   function
======================  =========  ======  =======================================================
vdda, vddd, vss         supply             analog and logic supplies
iref                    input      current reference current for the cell and the bias
vrefp, vrefn, vcm       input      analog  array references and comparator threshold
clk                     input      VDDA    reference clock
event                   input      VDDA    event, rising edge
en                      input      VDDD    powers the bias and the cell up
rst_n                   input      VDDD    logic reset, active low
start                   input      VDDD    starts a conversion; held high while listening in measure mode
mode[1:0]               input      VDDD    0 measure, 1 zero, 2 full
trim[4:0]               input      VDDD    cell current trim, static
code[9:0]               output     VDDD    result
done                    output     VDDD    result valid
no_event                output     VDDD    measure mode ended with no event
saturated               output     VDDD    the search ended at 0 or 1023, the conversion failed
======================  =========  ======  =======================================================

Operation
---------

A conversion begins at the falling clock edge at which ``start`` is seen.
The window's reset is released there, which also lets the clock into the
window, and the channel is armed two falling edges later, so the stop path
has seen two clock edges before the first one that can close a window. In
measure mode the channel stays armed while ``start`` is high. The first event
rising edge opens the charge window, and the next rising clock edge, through
the stop path, closes it. The logic sees the window closed at the following
falling edge, and the comparator then decides once per rising edge for ten
periods. ``done`` rises at the tenth falling edge with the code. If ``start``
falls before an event arrives, the channel waits one more period for an event
that was already under way and then ends with ``no_event``. An event whose
rising edge comes before the channel is armed is ignored.

Zero and full modes use the clock for both ends of the window. Zero mode
opens and closes on the same edge, so its code is the channel's offset. Full
mode closes one period later, so full minus zero is the span. The clock
reaches the start latch through the same multiplexer as the event, so the
offset of a zero conversion is the offset of a measurement.

For example, the channel bench at tt (schematic, trim code 16, the
clean-clone CI run) reads 491 for an event 15.000 ns before a clock edge, 56
for zero and 963 for full.

The code goes as the interval plus an offset near 40 codes, made of 10 codes
from the placement of VCM and about 30 codes of the stop path's 1.2 ns excess
(zero codes of 23 to 52 over corners in the trim and channel benches before
the comparator's tail was weakened, which raised them by about 9 to 16
codes).

An event that arrives just after a clock edge, inside the stop path's
excess, is closed by that same edge and reads below the zero code. One that
comes later is closed by the next edge and reads near the zero code plus a
full period. The ``late_event`` bench shows this at ff_cold, where the zero
code is lowest (schematic, trim code 0):

=====================================  ======
case                                   code
=====================================  ======
zero interval                          41
event 0.6 ns after the edge            23
event 0.8 ns after the edge            902
event 0.9 ns after the edge            899
=====================================  ======

The codes fall by about 30 for each ns of delay, and a window that the same
edge barely closes still carries the 10 codes of the VCM placement, so we
expect no such event to reach code 0 or set ``saturated``. The bench holds
its lowest code to at least 1 (``late_event_code``).

Start-up
--------

When ``en`` rises, the bias comes up and a start-up branch charges the cell's
gate filter, and a timer started by the bias lets go of it about 0.7 to
0.8 us later. ``en`` must be low for at least 10 ns before it rises, which
resets the timer. The ``startup`` bench (schematic, trim code 16) has the
cell current within 0.1 % of its final value 0.70 to 1.19 us after ``en``
rises, over the four corners and 3.0 to 3.6 V.

Trim
----

The trim sets the cell current to 150 uA x (0.88 + code x 0.24/31). The
procedure converts zero and full at code 0, where no corner saturates,
computes the code that brings the span to 900, converts again at that code,
and tries the neighbouring code when the span is off by more than half a
step. It is product code in ``rowtick/trim.py``.

Plots
-----

.. image:: ramp_tt.png

.. image:: boost_tt.png
