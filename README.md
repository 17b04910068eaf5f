# Rowtick

Rowtick is the fine-interval channel of a transit-time ultrasonic flow-meter
chip. It measures the time from an event edge to the next edge of the 32 MHz
reference clock, and resolves one 31.25 ns clock period in 900 steps of
34.7 ps. A switched 150 uA charging cell steers its current onto the top plate
of a 2.9 pF split cap_cmim array for the length of the interval, and the same
array is then the DAC of a 10-bit SAR conversion. It is a hard macro on IHP
SG13G2 with sg13_hv devices, at 3.0 to 3.6 V and -40 to 105 C, with a
production trim of the cell current.

```
            iref   trim[4:0]  en
              |        |       |
           +--v--------v-------v--+   vg_src, von, vbn_stop
           |        bias          |-----------------------------+
           +----------+-----------+                             |
                      | vref_s                                  |
           +----------v-----------+   vcg   +---------------+   |
           |      boost_amp       |-------->|  charge_cell  |<--+
           +----------^-----------+         | source, boosted |
                      |   ns                | cascode, switch |
                      +---------------------| and dump branch |
                                            +-------+-------+
                                                    | top
  clk ---+--------------------+   charge   +--------v--------+   vrefp
  event -+-> window (start and |---------->|      cdac       |<- vrefn
         |   stop latches,    | top_rst    | 63 units, bridge|
         |   tracking stage)  |----------->| and drivers     |
         |                    |            +--------+--------+
         |                    | closed              | top
         |                    v                     v
         |          +----------------+      +---------------+
         +--------->|    sar_ctrl    |<-----|  comparator   |<- vcm
                    | (logic, vddd)  | comp | StrongARM + SR|
                    +-------+--------+      +---------------+
                            | bot[9:0], arm, sel_clk, stop_en, win_rst
                            v (level shifters to vdda)
                 code[9:0], done, no_event, saturated
```

## Results

Every row below comes from the last clean-clone CI run (`bash .ci/run`)
that measured it, at the specification's corners (tt, ss_hot, ss_cold,
ff_cold), and otherwise from a run of its bench outside CI. The run column
names which, and the datasheet (Characteristics) lists each run in full and
gives each corner a column. A row that no kept run measured reads "not
measured". The logic's rows have no analog corner. The table is written by
`doc/results.py` from the values kept in `doc/results/`, and the rows still
open are in `signoff/pending` with their reasons and attempts.

<!-- rows written by doc/results.py -->
| row (limit) | figures at tt, ss_hot, ss_cold, ff_cold | netlist | run | status |
|---|---|---|---|---|
| function_typical (873 to 927 codes) | 909 at tt | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| function_corners (384 to 497 codes) | 436, 396, 396, 484 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| charge_power (at most 1.6 mW) | 1.017 at tt | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| zero_code (10 to 100 codes) | 61, 71, 71, 50 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| span_trimmed (892 to 908 codes) | 901, 897, 901, 899 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| interval_15ns_typical (430 to 434 codes) | 432.5 at tt | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| interval_15ns_corners (428 to 436 codes) | 432.5, 432.4, 431.5, 431.5 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| supply_sensitivity (at most 2 LSB) | 1, 1, 0, 0 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| ramp_nonlinearity (at most 1.56 mV) | 0.06143, 0.5506, 0.297, 0.05964 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| boost_stability (at least 60 deg) | 70.46, 73.1, 69.62, 67.46 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| startup (at most 2000 ns) | 1091, 1257, 1019, 1113 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| model_agreement (at most 3 LSB) | 1, 2, 1, 0 | model against transistors | CI 8cc8752 | met |
| dnl (at most 0.9 LSB) | 0.08632 to 0.4536 over 10 runs, worst tt sample 9 | model | CI 8cc8752 | met |
| dnl_stretch (stretch, at most 0.5 LSB) | 0.08632 to 0.4536 over 10 runs, worst tt sample 9 | model | CI 8cc8752 | met |
| time_noise_stretch (stretch, at most 10 ps) | 7.582, 7.466, 7.127, 7.654 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| logic_bench (at most 0) | 0 | RTL | CI 8cc8752 | met |
| logic_reset (at most 0) | 0 | RTL | CI 8cc8752 | met |
| flow_setup (at least 0 ns) | 0.2339 | routed logic | CI 8cc8752 | met |
| flow_hold (at least 0 ns) | 0.0948 | routed logic | CI 8cc8752 | met |
| flow_routing (at most 0) | 0 | routed logic | CI 8cc8752 | met |
| early_event (at least 1) | 1, 1, 1, 1 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| window_legs (-10 to 10 ps) | -2.653 to 3.537 over 10 runs, worst tt sample 7 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| window_held_event (at most 0) | 0, 0, 0, 0 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| late_event_code (at least 1 code) | 32 at ff_cold | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| startup_current (-1 to 1 %) | -0.0632, 0.02639, -0.1851, -0.1228 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| trim_reach (at least 1 steps) | -1.142 to 15.27 over 40 runs, worst ss_cold sample 1 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | unmet in 5 of 40 runs |
| kickback_drift (at most 1 codes) | 0, 0, 1, 0 | schematic | CI 8cc8752 | met |
| clock_high_minimum (at most 0 codes) | 0, 0, 1 (unmet), 0 | schematic | CI 8cc8752 | unmet at ss_cold |
| decision_slack (at least 1 ns) | 4.104, 1.003, 4.655, 6.683 | schematic | CI 8cc8752 | met |
| clock_gate_low (at most 0.5 V) | 0.002503, 0.001749, 0.002516, 0.002925 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
| comparator_offset (-5 to 5 mV) | -0.593 to 1.62 over 10 runs, worst tt sample 6 | schematic | CI 8cc8752 | met |
| window_charge (at most 0.5 LSB) | 0.1248 to 0.3048 over 8 runs, worst ss_hot vdd=3.6 | schematic, charge_cell and boost_amp extracted | CI 8cc8752 | met |
<!-- end of the rows written by doc/results.py -->

The CI run of commit 8cc8752 took 59 minutes and ended SIGNOFF OPEN for
`signoff/rowtick.toml`, with only the rows listed in `signoff/pending`
failing, and SIGNOFF PASS for `signoff/charge_cell.toml` and
`signoff/boost_amp.toml`, whose drawn blocks are DRC-clean and LVS-matched,
meet their rows extracted at every corner, and catch the planted layout
fault. It ran the `model`, `linearity` and `flow` benches and caught all
three planted faults of the channel's configuration: the switch level in the
cell's layout, the saturation flag at one end in the logic, and the doubled
bit-0 unit of the array, which the linearity row catches. The datasheet's
plots were drawn by `make plots` from that run's folder. A second
clean-clone CI run, of commit ee6d136, in which the model and noise benches
run their decks through one shared helper, took 58 minutes, ended the same
way and wrote the same values. The specification aims CI at 30 minutes, and
these runs took twice that (see Run times and `signoff/pending`).

Two runs are kept outside CI and recorded in `doc/results.md`: `make
crossings` runs each block's short bench at the crossings of the ranges that
the sign-off corners leave out, and `make mismatch-zero` converts a zero
interval at ff_cold with mismatch in ten samples (design review R5).
The crossings ran on commit eae0d20 and the mismatch run on commit ab5b254,
both with the cell and amplifier extracted. The mismatch run read zero codes
of 48 to 50. The crossings met every row except the short clock high at fast
devices, -40 C and slow passives, where the 15 ns charge sits at a code edge
(see `signoff/pending`).

## Run times

User time of `signoff sim BENCH --corner CORNER -j 1` at one corner, with
the number of whole-channel conversions each bench runs there.

| bench | conversions | CPU | corner |
|---|---|---|---|
| `channel` | 4 (zero, full, 15 ns, early event) | 269 s with the preamplified comparator (signoff sim of commit c7dad68), against 563 s before it and 626 s before KLU and the shorter gaps | tt |
| `trim` | 5, or 7 or 8 with a neighbour (5 at tt) | 365 s without the model's block runs, against 429 s (`signoff sim` of 9b2d3d7 and 2133356) | tt |
| `trim` | 5 (the set code checked and kept) | 322 s, with no earlier figure (`signoff sim` of 9b2d3d7) | ss_hot |
| `supply` | 8, 9 where the set code is checked, or 11 or 12 with a neighbour (8 at tt) | 547 s, against 648 s for 9 conversions (`signoff sim` of 9b2d3d7 and 2133356) | tt |
| `supply` | 9 (the set code checked and kept), as before | 606 s, against 586 s, with the trim at code 28 against 27 and the drift at 0 against 1 LSB (`signoff sim` of 6e3a29a and 2133356) | ss_hot |
| `late_event` | 4, from 5 | 633 s, against 807 s | ff_cold |
| `code_edges` | 101 on bench charges into the array and comparator, in 9 runs of up to 15 | 1334 s, beside one other run, against an aim of a few minutes | tt |
| `model` | 2 (zero and full at trim code 0) | 260 s (`signoff sim` of 6e3a29a), and 645 s of wall time beside five other runs on 8 cores, 285 s of it in the block runs (signoff sim of d45d9ff) | tt |
| `linearity` | none, block runs only | 81 s of wall time a sample beside five other runs (signoff sim of d45d9ff) | tt |
| `flow` | none | 3.7 to 4.4 minutes on 2 cores (`signoff sim` of the flow bench) | none |
| `bash .ci/run` on a fresh clone, 8 cores | | 59 minutes for commit 8cc8752, with the model, linearity and flow benches and three planted faults (54 minutes for commit f89c123 without them) | all |

The trim procedure converts zero and full at code 0 and sets the code from
the trim mirror's ratios. Only where the span it predicts there may miss 900
by more than half a step does it convert zero and full at that code, and
then the neighbouring code too when the span there is off by more than half
a step. The trim bench reads zero, full and 15 ns at the final code and the
supply bench zero and 15 ns at 3.0, 3.3 and 3.6 V, each converting only
what the procedure has not. Neither fits the error model, which is the
model bench's own.

A conversion is held to 60 s of CPU by aim and still misses it, which is
listed in `signoff/pending`. The old channel deck took 450 s on a quieter
machine (112 s a conversion) and 626 s beside the new one, so a conversion
now takes about 100 s on the quieter machine. Most of the time goes into
evaluating the 466 MOS devices at each Newton iteration. In the search the
comparator limits half of the time steps over its strobe, its 4 to 8 ns
decision and its reset, and every clock edge costs about 40 timepoints in
the clock's down-shifter and gates. A looser `reltol` (2e-4 or 5e-4) held
every code at tt and ss_cold for 16 to 43 % less CPU, but moved a window's
charge by up to 0.079 LSB against the 0.05 LSB we allow, so the decks keep
1e-4. The design notes (Run time) have the measurements. The CPU figures
were taken with other simulations running on the machine, so they are
approximate.

The block benches at tt, also as the user time of `signoff sim BENCH
--corner tt -j 1`, with every run that a bench makes there:

| bench | runs at tt | CPU before | CPU after |
|---|---|---|---|
| `window` | 1, and one more for each mismatch sample | 288 s | 238 s, with 1.6 % fewer timepoints, so most of the gain is the machine's load |
| `window` with 3 mismatch samples | 4 | 984 s | 673 s, with 4020 timepoints a sample against 8828 |
| `window` with 2 mismatch samples | 3 | 189 s (2133356) | 175 s without the unread clock gate signals in the samples (9b2d3d7) |
| `window_charge` | 2 (3.0 and 3.6 V) | 520 s, and 240 s on 2133356 | 248 s without the unread cascode drain (9b2d3d7) |
| `trim_reach` | 10 mismatch samples | 204 s | 169 s, the two run side by side, with the same figures; 67 s on 2133356 and 70 s saving only what it reads (9b2d3d7) |
| `kickback` | 3 (3.0, 3.3 and 3.6 V), 4 before the clock-high runs moved to `clock_high` | 334 s with the old comparator | not measured |
| `clock_high` | 2 (3.0 V at 49 % duty and with the 13 ns high), and 2 more for each mismatch sample | none | not measured |
| `offset` | 10 mismatch samples, 14 steps each | 244 s | 214 s, the two run side by side, with the same figures; 84 s on 2133356 |
| `ramp` | 1 | 7.5 s (2133356) | unchanged |
| `boost` | 1, with two loop analyses | 5.5 s (2133356) | unchanged |
| `noise` | 1, with several decks | 99 s | unchanged |

A mismatch sample of the window bench is judged on its legs alone, so it
stops after the measure slot. A trim reach sample solves its code 31
operating point once, inside the transient, and the trim reach and offset
decks change their trim code or level with `alter` instead of parsing the
deck again at every step. KLU and shorter window slots were tried and
moved the figures, and the design notes (Run time) give the measurements.
The runs on commits 2133356 and 9b2d3d7 were `signoff sim` of one bench at
a time, with other simulations on the machine, and read the same figures
before and after. The offset steps cut at their decision and the boost loop
switched with `alter` saved nothing there and were not kept.

## Documents

| file | contents |
|---|---|
| `doc/datasheet.rst` | ports, operation and timing, trim, the error model, linearity, noise, the logic and layout, every row and the main curves |
| `doc/design_review.rst` | the failing cases found in the plan, their fixes and the benches that cover them |
| `doc/design_notes.rst` | every design failure met, with its cause and fix |
| `doc/results.md` | every row at every corner of the CI run, the crossings and the zero-code mismatch run, generated by `doc/results.py` from the values kept in `doc/results/` |
| `doc/datasheet_rows.rst` | the datasheet's table of every row, generated by `doc/results.py` with the README's results table |

## Tools and set-up

The project needs these tools on the machine: `ngspice` (45, with the kit's
OSDI models), Icarus Verilog (`iverilog`, `vvp`), KLayout (0.30, run in
batch with `klayout -zz` and the kit's PCells), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the
sign-off command. The logic goes through the kit's stock
OpenROAD-flow-scripts in `$FLOW_HOME` (platform ihp-sg13g2), which run
Yosys with its built-in `read_slang`, OpenROAD and KLayout. Only SIGNOFF
PASS, the last line of `signoff run`, is signed off. `make layout` draws
the charging cell and the boost amplifier into `build/layout/` with
`layout/draw.py`, and every target that simulates runs it first (`make
layout-images` redraws their pictures in `doc/`).

Two commands do all the set-up on a fresh machine and run the work, and
the others keep the records that CI does not make:

| command | what it does |
|---|---|
| `make channel` | installs the Python packages, checks the tools, builds the logic's co-simulation image and runs the whole-channel deck at typical (`CORNER=ss_hot` and so on for the others) |
| `make test` | the same set-up, then the unit tests of the measurement and trim code, the RTL testbench in Icarus, and `signoff run` on each configuration in `signoff/` |
| `make crossings` | each block's short bench at the crossings of the ranges, recorded in `doc/results/crossings.csv` |
| `make mismatch-zero` | the zero conversion at ff_cold in ten mismatch samples, recorded in `doc/results/mismatch.csv` |
| `make trim-law` | the trim mirror's cell current at every code at tt, from which the trim procedure's ratios in `rowtick/trim.py` are written |
| `make flow` | the logic through the OpenROAD flow into `build/flow/` (about 4 minutes on 2 cores), as the `flow` bench runs it |
| `make gates` | the RTL testbench in Icarus on the flow's synthesised and routed netlists, recorded in `doc/results/gates.csv` |
| `make results RUN="..." VALUES=...` | keeps a whole run's values as `doc/results/ci.csv` and writes `doc/results.md`, the datasheet's rows and the README's results table |

`make test` is the test command, and CI runs it through `.ci/run`, which
first installs `make`, `patch` and `rsync` from Debian where they are missing.
