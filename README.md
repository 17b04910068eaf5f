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

The last clean-clone CI run, of commit d7ae48d (`bash .ci/run` in a fresh
clone beside a copy of `shared/`, with an empty HOME, on 8 cores), took
75 minutes and 32,067 s of user time. It ended SIGNOFF PASS for
`signoff/charge_cell.toml` and `signoff/boost_amp.toml`, and SIGNOFF OPEN
for `signoff/rowtick.toml`, where 34 of 35 rows passed. The one that
failed, `trim_reach` (5 of 40 mismatch samples short of one trim step), is
open in `signoff/pending`. The three planted faults were caught. The
clean-clone CI run of commit a0aa3e5, which judged the logic's output rows
at every corner and was otherwise the same, ended alike with the same
values.

Every row below comes from that run, at the specification's corners (tt,
ss_hot, ss_cold, ff_cold), and otherwise from a run of its bench outside CI.
The run column names which, and the datasheet (Characteristics) lists each
run in full and gives each corner a column. A row that no kept run measured
reads "not measured". The logic's rows have no analog corner. The table is
written by `doc/results.py` from the values kept in `doc/results/`.

<!-- rows written by doc/results.py -->
| row (limit) | figures at tt, ss_hot, ss_cold, ff_cold | netlist | run | status |
|---|---|---|---|---|
| function_typical (873 to 927 codes) | 909 at tt | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| function_corners (384 to 497 codes) | 436, 397, 396, 483 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| charge_power (at most 1.6 mW) | 1.109 at tt | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| zero_code (10 to 100 codes) | 82, 86, 86, 77 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| span_trimmed (892 to 908 codes) | 901, 898, 901, 899 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| interval_15ns_typical (430 to 434 codes) | 432.5 at tt | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| interval_15ns_corners (428 to 436 codes) | 432.5, 432, 431.5, 431.5 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| supply_sensitivity (at most 2 LSB) | 1, 1, 0, 1 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| ramp_nonlinearity (at most 1.56 mV) | 0.06136, 0.4774, 0.2689, 0.06329 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| boost_stability (at least 60 deg) | 70.46, 73.1, 69.62, 67.46 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| startup (at most 2000 ns) | 1091, 1257, 1019, 1113 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| model_agreement (at most 3 LSB) | 1, 2, 1, 0 | model against transistors | CI d7ae48d | met |
| dnl (at most 0.9 LSB) | 0.08942 to 0.4736 over 10 runs, worst tt sample 9 | model | CI d7ae48d | met |
| dnl_stretch (stretch, at most 0.5 LSB) | 0.08942 to 0.4736 over 10 runs, worst tt sample 9 | model | CI d7ae48d | met |
| time_noise_stretch (stretch, at most 10 ps) | 8.112, 8.276, 7.763, 7.983 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| logic_bench (at most 0) | 0 | RTL | CI d7ae48d | met |
| logic_reset (at most 0) | 0 | RTL | CI d7ae48d | met |
| flow_setup (at least 0 ns) | 0.2339 | routed logic | CI d7ae48d | met |
| flow_hold (at least 0 ns) | 0.0948 | routed logic | CI d7ae48d | met |
| flow_routing (at most 0) | 0 | routed logic | CI d7ae48d | met |
| early_event (at least 1) | 1, 1, 1, 1 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| window_legs (-10 to 10 ps) | -2.622 to 3.568 over 10 runs, worst tt sample 7 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| window_held_event (at most 0) | 0, 0, 0, 0 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| late_event_code (at least 1 code) | 60 at ff_cold | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| startup_current (-1 to 1 %) | -0.0632, 0.02639, -0.1851, -0.1228 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| trim_reach (at least 1 steps) | -1.127 to 15.27 over 40 runs, worst ss_cold sample 1 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | unmet in 5 of 40 runs |
| kickback_drift (at most 1 codes) | 0, 0, 0, 1 | schematic | CI d7ae48d | met |
| clock_high_minimum (at most 0 codes) | 0, 0, 0, 0 | schematic | CI d7ae48d | met |
| decision_slack (at least 1 ns) | 11.78, 11.35, 11.85, 12.04 | schematic | CI d7ae48d | met |
| decision_slack_mismatch (at least 1 ns) | 11.17 to 11.36 over 10 runs, worst ss_hot sample 8 | schematic | CI d7ae48d | met |
| clock_gate_low (at most 0.5 V) | 0.002507, 0.001748, 0.002516, 0.002925 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| comparator_offset (-5 to 5 mV) | -3.049 to 1.593 over 10 runs, worst tt sample 1 | schematic | CI d7ae48d | met |
| window_charge (at most 0.5 LSB) | 0.1646 to 0.3398 over 8 runs, worst ss_hot vdd=3.6 | schematic, charge_cell and boost_amp extracted | CI d7ae48d | met |
| code_widths (at most 0.9 LSB) | 0.06229 to 0.1727 over 8 runs, worst ss_cold logic_delay=1.21n | schematic | CI d7ae48d | met |
| code_edges (at most 0.2 LSB) | 0.06229 to 0.1727 over 8 runs, worst ss_cold logic_delay=1.21n | schematic | CI d7ae48d | met |
| logic_output_latest (at most 1.21 ns) | 1.207 | routed logic | CI d7ae48d | met |
| logic_output_earliest (at least 0.3 ns) | 0.3425 | routed logic | CI d7ae48d | met |
<!-- end of the rows written by doc/results.py -->

In that run the drawn charging cell and boost amplifier are DRC-clean and
LVS-matched and meet their rows extracted at every corner, and every bench
of the channel simulates them extracted, with the other blocks schematic.
The planted faults are the switch level in the cell's layout (caught by
`ramp_nonlinearity`), the saturation flag at one end in the logic (caught
by `logic_bench`) and the doubled bit-0 unit of the array (caught by `dnl`).
The datasheet's plots were drawn by `make plots` from that run's folder.

Two runs are kept outside CI and recorded in `doc/results.md`: `make
crossings` runs each block's short bench at the crossings of the ranges that
the sign-off corners leave out, and `make mismatch-zero` converts a zero
interval at ff_cold with mismatch in ten samples (design review R5).
The crossings ran on commit eae0d20 and the mismatch run on commit ab5b254,
both with the cell and amplifier extracted and before the comparator got
its preamplifier, so neither has run on today's comparator (see
`signoff/pending`). The mismatch run read zero codes of 48 to 50. The
crossings met every row except the short clock high at fast devices, -40 C
and slow passives, where the 15 ns charge sat at a code edge.

## Run times

Each bench run of the clean-clone CI run of commit d7ae48d, as the time
from its first file to its last in the run's folder, with 8 runs at once on
8 cores and one thread each. A mismatch sample is a run of its own. The
whole-channel benches run the top level with the logic co-simulated.

| bench | runs and conversions at a corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `code_edges` | 9 runs, about 100 conversions on bench charges, at each of two logic delays (0.3 and 1.21 ns) | 1776, 1934 s | 1649, 1818 s | 1780, 1941 s | 1922, 2040 s |
| `supply` | 4 runs, 8 conversions (9 at ss_hot, where the set code is checked) | 942 s | 1029 s | 932 s | 955 s |
| `trim` | 2 runs, 5 conversions (4 runs and 8 at ss_hot) | 581 s | 896 s | 597 s | 590 s |
| `channel` | 1 run, 4 conversions | 359 s | 341 s | 370 s | 408 s |
| `model` | block runs, then 2 conversions at trim code 0 | 405 s | 376 s | 411 s | 390 s |
| `late_event` | 1 run, 4 conversions | | | | 408 s |
| `kickback` | 3 supplies, 2 searches each | 188 s | 183 s | 436 s | 229 s |
| `window_charge` | 1 run at 3.0 V and 1 at 3.6 V | 156, 152 s | 152, 152 s | 160, 157 s | 152, 160 s |
| `clock_high` | 2 runs, and 10 mismatch samples at ss_hot (1215 s in all) | 123 s | 117 s | 283 s | 152 s |
| `window` | 1 run, and 10 mismatch samples at tt (584 s in all) | 108 s | 99 s | 102 s | 110 s |
| `noise` | several .noise decks and two short transients | 56 s | 39 s | 55 s | 54 s |
| `flow` | the OpenROAD flow, no analog corner | 95 s | | | |
| `linearity` | 10 mismatch samples at tt, block runs only | 640 s in all | | | |
| `trim_reach` | 10 mismatch samples at every corner | 271 s in all | | | |
| `offset` | 10 mismatch samples at tt | 211 s in all | | | |
| `startup`, `ramp`, `boost` | 1 run | 14, 11, 4 s | 13, 10, 5 s | 15, 17, 6 s | 12, 14, 4 s |

The runs add up to about 31,600 s, of which `code_edges` takes 14,860 s,
and the whole run took 32,067 s of user time, against the 10,000 s and 25
minutes on 8 cores that CI aims at. Without the code-edge bench the runs
would add up to about 16,700 s, against about 12,100 s in the clean-clone
CI run of commit d398115, before the comparator's hold and park and the
logic's routed output delay. The same benches took up to 30 % less time
in the run of commit a0aa3e5 (14,500 s without the code-edge bench), so
these figures move by that much with what shares the cores. The code-edge
bench needs about 100 conversions to place 15 edges to 1/16 LSB, 16 to
20 s each, and it now runs at both ends of the routed logic's output
delay. Three benches ran over the 12 minutes allowed at a corner: the
code-edge bench, 27 to 34 minutes at each delay, `supply`, 15.5 to
17 minutes at every corner, and `trim`, 15 minutes at ss_hot. In the run of
commit a0aa3e5 `supply` took 11.1 to 12.2 minutes and `trim` 10.6 at
ss_hot. Both figures stay open in `signoff/pending` (`ci-time`).

A whole-channel conversion takes about 90 s at tt (the `channel` bench's
359 s for four; 282 s in the run of commit a0aa3e5), against 60 s by aim
and about 100 s with the comparator's old starved tail, whose 4 to 8 ns
decisions set half of a search's time steps (`channel-cpu` in
`signoff/pending`). The trim sets its code from the trim mirror's ratios
(`make trim-law`) and converts zero and full at that code only where the
span it predicts may miss 900 by more than half a step, and the supply
bench converts only what the procedure has not. Neither fits the error
model, which is the model bench's own. The design notes (Run time) have
the measurements behind each change.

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
