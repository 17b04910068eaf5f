Rowtick datasheet
=================

Rowtick converts the time from an event edge to the next edge of the 32 MHz
reference clock into a 10-bit code, with 900 codes for one 31.25 ns period
after trim (34.72 ps per code). A switched 150 uA charging cell steers its
current onto the top plate of a 2.9 pF split cap_cmim array for the length
of the interval, and the same array is then the DAC of a SAR search against
VCM, one decision per clock period, with a StrongARM comparator. A
gain-boosted cascode holds the cell's current flat along the ramp, and a
5-bit production trim sets it within ±12 %. It is a hard macro on IHP SG13G2
built from sg13_hv devices and cap_cmim capacitors, with its control logic
on the 1.2 V supply.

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

======================  =========  =======  =======================================================
port                    direction  level    function
======================  =========  =======  =======================================================
vdda, vddd, vss         supply              analog and logic supplies
iref                    input      current  reference current for the cell and the bias
vrefp, vrefn, vcm       input      analog   array references and comparator threshold
clk                     input      VDDA     reference clock
event                   input      VDDA     event, rising edge
en                      input      VDDD     powers the bias and the cell up
rst_n                   input      VDDD     logic reset, active low
start                   input      VDDD     starts a conversion, held high while listening in measure mode
mode[1:0]               input      VDDD     0 measure, 1 zero, 2 full
trim[4:0]               input      VDDD     cell current trim, static
code[9:0]               output     VDDD     result
done                    output     VDDD     result valid
no_event                output     VDDD     measure mode ended with no event
saturated               output     VDDD     the search ended at 0 or 1023, the conversion failed
======================  =========  =======  =======================================================

Operation
---------

Between conversions the plates rest in reset, with the top plate at VREFN,
the bottom plates at mid-scale and the cell's current in its dump branch, so
the source, cascode and boost loop are already settled when a window opens.
Every register of the logic takes the falling clock edge. A conversion
begins at the falling edge at which ``start`` is seen high. The window's
reset is released there, which also lets the clock into the window, and the
channel is armed two falling edges later, so the stop path has seen two
clock edges before the first one that can close a window.

In measure mode the channel stays armed while ``start`` is high. The first
event rising edge after arming opens the charge window, and the next rising
clock edge, through the stop path, closes it. The logic sees the window
closed at the following falling edge. The comparator then decides once per
rising edge, bit 9 first with the array at mid-scale, and the logic takes
each decision at the falling edge after it and switches the next bit's
bottom plate. ``done`` rises at the tenth of those falling edges, with the
code, which is the complement of the bottom-plate register, and the plates
return to reset.

Zero and full modes use the clock for both ends of the window. Zero mode
opens and closes on the same edge, so its code is the channel's offset. Full
mode closes one period later, so full minus zero is the span. The clock
reaches the start latch through the same multiplexer as the event, so the
offset of a zero conversion is the offset of a measurement.

In the table, F0 is the falling edge at which ``start`` is seen, Fn the
n-th falling edge after it, and Rn the rising edge half a period before Fn.
Rk is the first rising edge after the event in measure mode.

============================================  =============  =============  ===================
step                                          zero           full           measure
============================================  =============  =============  ===================
start seen, window reset released             F0             F0             F0
window armed                                  F2             F2             F2
window opens                                  R3             R3             event edge after F2
window closes, about 1.2 ns after the edge    R3             R4             Rk
logic sees ``closed``, comparator enabled     F3             F4             Fk
decisions, bit 9 first                        R4 to R13      R5 to R14      Rk+1 to Rk+10
decisions taken, next bit's plate switched    F4 to F13      F5 to F14      Fk+1 to Fk+10
``code``, ``done`` and ``saturated`` set      F13            F14            Fk+10
next ``start`` taken, ``done`` falls          F14 or later   F15 or later   Fk+11 or later
============================================  =============  =============  ===================

A zero conversion thus takes 13 periods (406 ns). ``code`` holds until the
next ``done``, and with ``start`` held high the next conversion begins one
period after ``done``.

For example, the channel bench at tt (trim code 16, cell and amplifier
extracted, the clean-clone CI run of commit d7ae48d) reads 519 for an event
15.000 ns before a clock edge, 83 for zero and 992 for full.

The zero code comes from two charges, less a third. The placement of VCM
adds the charge that the search needs beyond the charge from reset to VCM,
less what the comparator's input takes from the plate when it joins it for
the search (about 21 codes, most of it an empty array unit). It is a ratio
of capacitors, so it moves little with the corners. The zero window adds the
charge of the stop path's excess, and the switched-off cell's drain takes
some back as the plate rises to VCM. At trim code 0 the ``model`` bench of
the clean-clone CI run of commit d7ae48d put the placement at 48 to 50 codes
over the corners, the zero window at 33 to 39 codes (1.05 to 1.53 ns wide),
and the drain at about 5 codes, the model's zero code less the other two
(Error model).

Start-up
--------

When ``en`` rises, the bias comes up and a start-up branch charges the cell's
gate filter, and a timer started by the bias lets go of it about 0.7 to
0.8 us later. ``en`` must be low for at least 10 ns before it rises, which
resets the timer. The ``startup`` bench takes the time until the cell
current stays within 0.1 % of its final value (``startup`` row in
Characteristics).

Trim
----

The trim sets the cell current to 150 uA x (0.88 + code x 0.24/31). The
procedure converts zero and full at code 0, where no corner saturates, and
sets the code whose span, the span at code 0 times the mirror's ratio at that
code, comes nearest 900. The ratios are those of the mirror as drawn, from the
``trim_law`` bench at tt (``make trim-law``), and they run below the linear
law by up to 1.2 codes of a span near 900 at the top codes. Since the span at
code 0 comes from two rounded codes, the procedure allows one code for it.
Where the span it predicts at the set code is then still within half a step
of 900, the code is final. Otherwise it converts zero and full at that code,
and tries the neighbouring code when the span there is off by more than half
a step. For example, a span of 797 at code 0 predicts 901.4 at code 15, 1.4
codes off with 1.1 allowed for rounding, inside half a step of 3.6, so code 15
is set at once. The procedure is product code in ``rowtick/trim.py``. The
``trim`` bench runs it on the transistors and reads zero, full and 15 ns at
the final code, converting only those that the procedure has not.

The same procedure run on the error model predicts the code from block runs
alone, before any conversion. The ``model`` bench prints that prediction
(``model_trim_code``) from its own fit, with the comparator's offset. In the
clean-clone CI run of commit d7ae48d it set the same code as the procedure
on the transistors at every corner:

=========  ==================  ================  ==================  ============
corner     span at code 0,     procedure's code  span at code 0,     model's code
           transistors                           model
=========  ==================  ================  ==================  ============
tt         796                 15                797                 15
ss_hot     725                 27                726                 27
ss_cold    723                 28                724                 28
ff_cold    883                 2                 884                 2
=========  ==================  ================  ==================  ============

The procedure's codes and the transistors' spans come from the ``trim``
bench and the model's from the ``model`` bench, both in that run. The
trimmed span and the 15 ns code are the ``span_trimmed``,
``interval_15ns_typical`` and ``interval_15ns_corners`` rows in
Characteristics.

Events near the window's edges
------------------------------

An event whose rising edge comes before the channel is armed is ignored
(``early_event``). If ``start`` falls before an event arrives, the channel
waits one more period for an event that was already under way and then ends
with ``done`` and ``no_event``.

An event that arrives just after a clock edge, inside the stop path's
excess, is closed by that same edge and reads below the zero code. One that
comes later is closed by the next edge and reads near the zero code plus a
full period. The ``late_event`` bench shows this at ff_cold, where the zero
code is lowest (trim code 0, cell and amplifier extracted, the clean-clone
CI run of commit d7ae48d):

=====================================  ======
case                                   code
=====================================  ======
zero interval                          77
event 0.6 ns after the edge            60
event 0.8 ns after the edge            938
event 0.9 ns after the edge            935
=====================================  ======

The codes fall by about 30 for each ns of delay, and a window that the same
edge barely closes still carries the VCM placement, so we expect no such
event to reach code 0 or set ``saturated``. The bench holds its lowest code
to at least 1 (``late_event_code``).

Clock duty
----------

The comparator decides within the clock high, and the logic takes each
decision at the falling edge. With the shortest high of 13 ns at 3.0 V, the
``clock_high`` bench measures how long before that edge the slowest decision
reaches the logic (``decision_slack``), also in ten mismatch samples at
ss_hot. A preamplifier ahead of the latch keeps the latch's kick off VCM
and the top plate. Its outputs are shorted after each strobe, for 7.1 ns
at tt, 8.2 ns at ss_hot, 11.1 ns at ss_cold and 5.6 ns at ff_cold (scratch
run of the comparator alone, schematic), while the array switches its next
bit, so every decision starts from a balanced preamplifier, with 4.5 to
10 ns of a 50 % clock's low left to amplify a settled input. Between
searches the preamplifier's plate input is parked on VCM and VCM is sampled
onto a 3 pF hold capacitor. When ``cmp_en`` rises the hold lets go and the
plate joins the input, so neither input has a resistive path during the
search and the gate charge that a large step moves comes back as the step
settles. The plate also sees no input device while the window charges it.
The same charges read the same codes with the 13 ns high as at 49 % duty at
every corner, and the slowest decision reaches the logic 11.3 ns before the
falling edge at ss_hot, 11.2 ns in the worst of the ten samples (clean-clone
CI run of commit d7ae48d, schematic).

Characteristics
---------------

The tables below hold every row of the channel's sign-off configuration,
the specification's and the project's own. Each row comes from the last
clean-clone CI run, or, where that run did not measure it, from a run of
its bench outside CI. The run column names the run, and the last table
describes each in full. A blank corner is one that the row does not cover,
and the samples or supplies column has the range over the mismatch samples
or supply levels, with the one nearest its limit. In the netlist column,
"schematic, charge_cell and boost_amp extracted" means that the two drawn
blocks were simulated from their layouts and every other block as its
schematic, with the estimated loads of the routes between blocks. The
logic's rows have no analog corner and stand in the tt column.

.. include:: datasheet_rows.rst

``signoff/pending`` lists every unmet row with its reason and attempts.
Each block's short bench was also run at the crossings of the ranges that
the sign-off corners leave out, and the zero conversion at ff_cold with
mismatch in ten samples. Both are recorded in Results (Crossings of the
ranges, Zero code with mismatch).

.. image:: ramp_tt.png

The top plate and the cascode drain while the cell charges the array at
trim code 31, tt, with the cell extracted and the comparator on the plate,
its input parked on VCM, and below them the plate's deviation from a
straight line across 0.6 to 2.2 V (``ramp_nonlinearity``, 0.061 mV; the
clean-clone CI run of commit d7ae48d).

.. image:: supply_drift.png

The unscaled 15 ns code at 3.0, 3.3 and 3.6 V less its 3.3 V code, with
the trim set at 3.3 V, at each corner (``supply_sensitivity``).

.. image:: boost_tt.png

Loop gain and phase of the gain-boost loop at tt, with the amplifier
extracted and the switch on and off (``boost_stability``).

Every plot in this datasheet is drawn by ``doc/plots.py`` from one
``signoff`` run folder (``make plots``), and its title names that run.

Error model
-----------

A whole-channel conversion takes minutes on the transistors, so the
records that need thousands of conversions (DNL and INL, the trim's
prediction) come from an error model in ``rowtick/model.py``. It follows a
conversion through the charge on the top plate, with every parameter taken
from a short block run at the corner by the ``model`` bench, and gives the
code of any interval at any trim code without a further simulation.

A window of interval T leaves the zero window's charge on the plate, plus
the cell's current integrated along the ramp for T. That current depends on
the trim code and on the plate's level, and part of it charges the cell's
own output capacitance as the plate rises. Once the window closes, the
switched-off cell's drain stays on the plate and takes charge as the plate
moves from the window's end level to VCM during the search. The search adds
each bit's charge from mid-scale down, bit 9 first, and keeps a bit where
the plate stays below the comparator's threshold. That is the charge from
reset to VCM, plus Qj, the charge that the comparator's input takes from the
plate once it joins it for the search, plus the offset times the plate's
capacitance at VCM with the input joined, Cs. With exactly binary weights
the search reduces to the last line below. The time noise adds its five
parts in power.

::

    dQ/dt = I(n, V) * C(V) / (C(V) + Cout(V)),   V = V(Q),   Q = Qzero(n) at T = 0
    Qnet  = Q(T) - Qoff(VCM) + Qoff(Vend)
    q     = (W0 + ... + W9) / 1023
    code  = floor((Qnet + 511 q - Qcm - Qj - Voff Cs) / q) + 1,   within 0 and 1023
    noise = sqrt(cell^2 + reset^2 + hold^2 + comparator^2 + window^2)

Here n is the trim code, V(Q) the plate's level against its charge from
reset, Qoff the charge that the switched-off drain holds at a level, and
Vend the level at the window's end. The cell current and the zero window
are taken linear in the trim ratio between the codes that were run.

The model can also give each bit's decision its own threshold, d(k) codes
above the common one (``Qcm + Voff C(VCM) + d(k) q``), for a comparator
whose threshold follows the bit. The ``code_edges`` bench measures the
thresholds of bits 8, 6 and 0 against bit 9's on transistors, with the
plates switched 0.3 ns and 1.21 ns after the falling edge. At tt, ss_hot
and ff_cold they agree within the bench's 1/16 LSB bracket at both times.
At ss_cold with the plates switched at 1.21 ns bit 9's edge sits about
0.1 LSB above the others, so code 511 is 1.17 LSB wide and 512 0.85 LSB
(``code_edges``, clean-clone CI run of commit d7ae48d, schematic). The
``linearity`` bench runs its samples at tt, where that run leaves no
threshold to carry, so the ``model`` and ``linearity`` benches keep d(k) at
zero. The transistors' worst, 0.17 LSB at ss_cold, and the worst mismatch
sample's 0.47 LSB (Linearity) add up to 0.65 LSB, within the
specification's 0.9 LSB (``code_widths``).

========================================  ==========================================  ==============================
parameter                                 block run (deck of the ``model`` bench)     tt
========================================  ==========================================  ==============================
I(n, V), cell current into a held plate   ``model_cell``, plate level swept at        130.9, 149.3 and 166.4 uA
                                          trim codes 0, 16 and 31                     at VCM
Cout(V), cell output capacitance          ``model_cell``, plate ramped at code 16     13.0 fF at VCM
Qoff(V), switched-off drain               ``model_cell``, plate ramped, switch off    40.8 fF at VCM
V(Q) and C(V), plate in the window        ``model_array``, charged in 100 fC steps    2.94 pF at reset
                                          from reset, comparator not enabled          and at VCM
Qj and Cs less C(VCM), the comparator's   ``model_array``, a second comparator        21.0 codes, 329 fF
join                                      enabled onto a plate held at VCM
Qcm + Qj, threshold charge                ``model_array``                             461.8 codes
W0 to W9, charge of each bit              ``model_weights``, plate held at VCM        q = 5.185 fC
Qzero(n), zero window's charge            ``model_window``, at codes 0 and 31         185 and 200 fC
Voff, comparator offset                   ``offset``, trip point against VCM          -0.31 mV
noise parts                               ``noise``, ``noise_stages``,                8.11 ps in all (Noise)
                                          ``noise_window``
========================================  ==========================================  ==============================

The figures at tt are from the ``model`` bench of the clean-clone CI run of
commit d7ae48d. The bench prints every parameter at every corner.

The bench compares the model with one transistor conversion of the whole
channel, zero and full at trim code 0. Its row is the full-period code
(``model_agreement``, at most 3 LSB apart). In that run the two read:

=========  =====================  =====================
corner     zero code, model and   full code, model and
           transistors            transistors
=========  =====================  =====================
tt         80 and 82              877 and 878
ss_hot     83 and 86              809 and 811
ss_cold    84 and 86              808 and 809
ff_cold    76 and 77              960 and 960
=========  =====================  =====================

The model is within three codes of the transistors at every corner, and its
span at trim code 0 within one. Earlier versions of the model missed by up to
21 codes, and the design notes (Model) have the charge run, the
switched-off drain and the zero window that closed the gap.

.. image:: transfer_tt.png

The model's code against the interval at tt at trim codes 0 and 16, with
the transistors' conversions of the ``channel`` bench (code 16) and the
``model`` bench (code 0), and below it the transistors less the model.

Linearity
---------

DNL and INL come from the error model. The ``linearity`` bench runs the
model's block runs of the cell, the array, the bit weights and the
comparator's offset at the corner, and in each mismatch sample with the
kit's mismatch. Every unit capacitor is its own instance and draws its own
mismatch. The weights run has the LSB node's wiring and
reset switch on it, so the weights include the bridge's share of that
parasitic. The trim code is the one that the production procedure gives on
the model.

The bench sweeps the interval over one clock period in 8192 points, about
nine a code, and bisects the lower edge of every code 32 times between the
two points that bracket it. The DNL of a code wholly inside the period is its
width over the mean width of those codes, less one. The INL of an edge is
its distance from the straight line through the first and last edges, in the
same mean width. A code that no interval reads is missing. The model leaves
out the zero window's charge. The codes of the period then start about 37
codes lower (tt, trim code 16) and keep their widths.

The specification's limit is a DNL within ±0.9 LSB in every sample, with
±0.5 LSB as a stretch. The bench prints the largest DNL magnitude
(``dnl_lsb``), its sign and code, the largest INL magnitude (``inl_lsb``),
the missing codes, the trim code, and the LSB half's weight against 31/32
of an MSB unit (``lsb_half_error_lsb``), which is zero when the bridge is
exact. The figures below come from the ten mismatch samples at tt of the
clean-clone CI run of commit d7ae48d, with the cell and amplifier extracted
from their layouts and the other blocks schematic. signoff runs this row's
samples at tt only. Without mismatch, an earlier ``signoff sim`` of the
bench (commit b89d097, with the weights deck of that time) read at most
0.03 LSB at the four corners.

==================  ====  ==============  =====  =======  =========
run                 trim  DNL (code)      INL    missing  LSB half
==================  ====  ==============  =====  =======  =========
tt sample 1         17    -0.228 (512)    0.293  0        -0.080
tt sample 2         14    -0.196 (512)    0.300  0        -0.052
tt sample 3         13    -0.150 (768)    0.225  0        +0.019
tt sample 4         14    -0.160 (896)    0.290  0        +0.067
tt sample 5         17    -0.089 (512)    0.231  0        +0.035
tt sample 6         15    +0.165 (128)    0.275  0        +0.029
tt sample 7         15    -0.208 (512)    0.279  0        +0.022
tt sample 8         15    -0.364 (512)    0.467  0        +0.134
tt sample 9         13    -0.474 (512)    0.399  0        +0.122
tt sample 10        14    -0.215 (768)    0.274  0        +0.038
==================  ====  ==============  =====  =======  =========

DNL and INL are in LSB of the mean width, 34.6 to 34.8 ps. In every sample
the largest DNL is at a multiple of 128, where the larger MSB bits take over
from the smaller ones and their unit mismatch adds up, and the worst sample
leaves 0.026 LSB to the stretch. A second unit on bit 0 of the LSB half, a
slip that the bench must catch, is planted by the CI run and was caught
there (its ``signoff sim`` at tt read a DNL of -1 with 226 missing codes).

.. image:: linearity_dnl.png

The DNL of every code inside the period, pooled over the samples at tt of
the plotted run.

.. image:: linearity_inl.png

The INL of the sample with the largest INL at tt in the plotted run. The
saw teeth every 32 codes come from the LSB half's weight against 31/32 of
an MSB unit, and the larger steps from the MSB bits.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the single-shot time noise is an estimate from ``.noise``.
The ``noise`` bench runs three decks, each with only the blocks of its own
analyses, refers every part to time through the ramp, and adds the parts in
power:

- the cell with its bias, as current noise integrated over one full
  31.25 ns window and divided by the cell current
- the reset's kT/C charge on the top plate
- the kT/C of the comparator's held VCM, as the plate charge that would
  move the plate as far
- the comparator: its preamplifier's output noise averaged over the
  latch's integration time, from the strobe until the latch's pmos pair
  takes over, and the latch's white input noise over that time, both
  referred to the input by the preamplifier's gain
- the window, each stage of the start and stop paths by its input-referred
  noise at its switching threshold over the slope of its input there, and
  the tracking stage's current noise over the ramp

The window's transmission gates and keepers are left out.

The parts below come from the ``noise`` bench of the clean-clone CI run of
commit d7ae48d (``time_noise_stretch``, schematic with the cell and
amplifier extracted). The budget column is from Rowtick channel architecture
(Budgets), which has no held VCM.

==========  =====  ======  =======  =======  ======
part (ps)   tt     ss_hot  ss_cold  ff_cold  budget
==========  =====  ======  =======  =======  ======
cell        7.32   7.04    6.87     7.49     6
reset       0.74   0.87    0.68     0.62     1
hold        0.70   0.82    0.65     0.58
comparator  3.23   4.03    3.36     2.54     5
window      0.89   1.10    0.95     0.69     2
total       8.11   8.28    7.76     7.98     8
==========  =====  ======  =======  =======  ======

The cell and its mirror make 81 % of the noise power at tt, and at the
trimmed code the total is 0.22 to 0.24 codes rms (``model``, same run). The
comparator's part is its preamplifier's noise, 143 to 187 uV rms at its
input over the latch's integration time, and the stretch row allows
10 ps.

.. image:: noise_parts.png

The same parts at each corner, from the ``model`` bench of the plotted run.

Logic implementation
--------------------

The control logic is built from its RTL by the kit's stock
OpenROAD-flow-scripts on the sg13g2 standard cells (``make flow``, or the
``flow`` bench). The flow synthesises it with Yosys, places it in a
100 x 100 um core inside a 150 x 150 um die with the platform's power ring,
builds the clock tree, routes it and extracts it. It times the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together, with a 5 %
derate on every delay and 0.1 ns of clock uncertainty, and repairs hold
with 0.1 ns of margin. The flow stops at the routed database and its final
report, because its own LVS step fails as installed.

All figures below come from ``signoff sim`` of the ``flow`` bench on commit
94308a4, and from the final report of that run. The ``flow`` bench of the
clean-clone CI run of commit d7ae48d, whose figures stand in
Characteristics, read the same slacks and no violations.

=============================================  =====  ==========
cells                                          count  area (um2)
=============================================  =====  ==========
flip-flops with reset (sg13g2_dfrbpq_1)        47     2302
logic gates                                    159    1484
inverters                                      30     163
clock tree buffers and inverters               57     392
buffers and delay cells added by the flow      82     775
total, 52 % of the core                        375    5117
=============================================  =====  ==========

Every register takes the falling edge, so the flip-flops are clocked through
48 inverters at the ends of the tree.

The constraints count every port's budget from the clock edge that uses it.
``comp`` and ``closed`` must reach their registers by the falling edge, and
both are given until 1.0 ns before it, the floor of ``decision_slack``. The
comparator's slowest decision arrives 11.3 ns before the edge with a 13 ns
clock high at 3.0 V and ss_hot (``clock_high``, schematic, clean-clone CI
run of commit d7ae48d). The outputs leave at the falling edge, and the logic
gets the first 3 ns of the clock low for them.

==========  ==================  =================  ======================
corner      setup slack (ns)    hold slack (ns)    worst setup path
==========  ==================  =================  ======================
slow        0.234               0.373              ``closed`` to ``done``
fast        0.642               0.095              ``closed`` to ``done``
==========  ==================  =================  ======================

The path from ``comp`` into the bottom-plate register leaves 0.29 ns at the
slow corner, so the logic's own input path and the clock uncertainty use
about 0.7 ns of the nanosecond that ``decision_slack`` keeps. The shifted
outputs reach their pins between 0.34 ns (fast corner) and 1.21 ns (slow
corner) after the falling edge (``flow`` bench of the clean-clone CI run of
commit d7ae48d), and the bench holds them to the ``logic_output_earliest``
and ``logic_output_latest`` rows. Every bench that
co-simulates the logic switches the plates 1.21 ns after the edge (the
``logic_delay`` parameter of ``rtl/sar_ctrl.spice``), and the ``code_edges``
bench runs at 0.3 ns as well, so the code widths are judged at both ends of
the routed logic's range.

The router used Metal2 to Metal5 for 8254 um of wire and 2090 vias, and
left 0 violations after its fourth iteration, with no antenna violations.
The flow's power estimate, from its default switching activity and not a
simulated workload, is 0.20 mW at the slow corner and 0.30 mW at the fast
one. Note that the ``charge_power`` row does not include the logic's own
power, because its benches co-simulate the logic.

The RTL testbench, unchanged, passes on the synthesised and on the routed
netlist in Icarus with the kit's cell models (Results, RTL testbench on the
flow's netlists).

Layout
------

The charging cell and the boost amplifier are drawn from the kit's PCells by
``layout/draw.py`` (``make layout``), and every bench simulates them as
extracted from their layouts, with the capacitance of their own wiring. The
routes between blocks keep their estimated loads in the benches. Both blocks
use the same floor plan. The nmos devices sit in one row inside a ptap ring,
the pmos devices in a row above it, with an ntap ring and an NWell for each
body net, and a channel between the rows carries one Metal3 track for each
net. Every transistor has its gates strapped in poly below its fingers, its
sources joined on Metal1 below and its drains above, and each terminal drops
to its track on Metal2 from the nmos row or on Metal4 from the pmos row.
The capacitors sit right of the channel. The top plate leaves on TopMetal1
and the bottom plate on Metal5, each to a via stack down to its track.

==============  ==========  ===================  ===  =====
block           area        wiring capacitance   DRC  LVS
==============  ==========  ===================  ===  =====
charge_cell     15815 um2   426 fF               0    match
boost_amp       5885 um2    252 fF               0    match
==============  ==========  ===================  ===  =====

The area is the drawn block's bounding box, and the wiring capacitance is
the sum of the extracted wiring capacitors, both from ``signoff run`` on the
block's own configuration.

.. image:: boost_amp_layout.png

In the amplifier (above) the nmos row holds, from the left, the tail and its
cascode, the input pair, the two bias legs and the load mirror with its
cascodes. The input pair, the load mirror, its cascodes, and the folded
branches' pmos sources and cascodes are each split into two halves placed
ABBA, so the two sides of every pair share one centroid along the row. The
14 um compensation capacitor is on the right.

.. image:: charge_cell_layout.png

In the cell the pmos row holds four wells, from the left: the source
(body at vdda), the cascode (body at ``ns``), the switch and its dump twin
side by side in the same orientation (body at ``nx``), and the switch
drivers with the pmos half of their break-before-make NAND pairs (body at
vdda). The nmos row, under the drivers, holds the dump branch's drain and
the nmos half of the NAND pairs. The 46 fF return capacitor and the 5 pF
``von`` capacitor, one 58 um cmim, are on the right.

The blocks' benches at every corner, on the extracted block, with the other
blocks as schematics (``signoff run`` on each block's configuration in the
clean-clone CI run of commit d7ae48d; the ramp's plate carries the
comparator as the top level connects it):

========================================  =====  ======  =======  =======
row                                       tt     ss_hot  ss_cold  ff_cold
========================================  =====  ======  =======  =======
ramp nonlinearity (``ramp``, mV)          0.07   0.48    0.27     0.07
boost phase margin (``boost``, degrees)   71.7   74.1    70.5     69.0
========================================  =====  ======  =======  =======

With both blocks extracted in the channel's configuration, the block
benches at tt read as follows, beside the schematic
(``signoff/rowtick.toml``, tt, 3.3 V unless given). The ramp's row, with
the comparator on the plate, is from ``signoff sim --schematic`` on commit
d7ae48d and from the clean-clone CI run of that commit; the other rows are
from ``signoff sim`` runs made before the start-up and trim changes to the
bias:

==============================================  ==========  =========
row                                             schematic   extracted
==============================================  ==========  =========
ramp nonlinearity (``ramp``, mV)                0.068       0.061
boost phase margin (``boost``, degrees)         72.7        69.8
start-up (``startup``, ns)                      1858        1887
start-up current error (``startup``, %)         -0.007      -0.007
zero window at 3.0 V (``window_charge``, LSB)   -0.27       +0.27
zero window at 3.6 V (``window_charge``, LSB)   -0.17       +0.19
==============================================  ==========  =========

The extracted zero window reads +0.22 LSB at ss_cold and 3.0 V. The
extracted cell puts about 6 fC more into each window's opening than the
schematic, which moves the zero window from below the charge law to above
it.
