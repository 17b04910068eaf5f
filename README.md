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

The figures below come from the clean-clone CI run (`bash .ci/run`) of
commit f89c123, at the specification's corners (tt, ss_hot, ss_cold,
ff_cold). Every bench of `signoff/rowtick.toml` simulated the charging cell
and the boost amplifier extracted from their layouts and the other blocks as
schematics. The full table, corner by corner, is `doc/results.md`, and the
rows still open are in `signoff/pending` with their reasons and attempts.
The margin is taken at the worst corner.

| row (limit) | figure over tt, ss_hot, ss_cold, ff_cold | margin | bench | status |
|---|---|---|---|---|
| span at trim code 16, tt (873 to 927 codes) | 909 | 18 codes | channel | met |
| 15 ns, unscaled, trim code 16 (384 to 497 codes) | 436, 396, 396, 484 | 12 codes | channel | met |
| early event gives no_event (project's row) | 1 at every corner | | channel | met |
| charging power, tt (at most 1.6 mW) | 1.02 mW | 0.58 mW | channel | met |
| zero code before trim (10 to 100) | 61, 71, 71, 50 | 29 codes | trim | met |
| span after trim (892 to 908) | 901, 897, 901, 899 | 5 codes | trim | met |
| 15 ns after trim, tt (430 to 434) | 432.52 | 1.48 codes | trim | met |
| 15 ns after trim, corners (428 to 436) | 432.52, 432.44, 431.52, 431.48 | 3.48 codes | trim | met |
| supply drift (at most 2 LSB) | 1, 1, 0, 0 LSB | 1 LSB | supply | met |
| ramp nonlinearity (at most 1.56 mV) | 0.06 to 0.55 mV | 1.0 mV | ramp | met |
| boost phase margin (at least 60 degrees) | 67.5 to 73.1 | 7.5 degrees | boost | met |
| start-up (at most 2000 ns) | 1091, 1257, 1019, 1113 ns | 743 ns | startup | met |
| start-up current against the trim law (project's row, 1 %) | -0.19 to 0.03 % | 0.81 % | startup | met |
| zero-window charge against the charge law (project's row, 0.5 LSB, at 3.0 and 3.6 V) | 0.12 to 0.30 LSB | 0.20 LSB | window_charge | met |
| comparator drift from fixed charges (project's row, 1 code) | 0, 0, 1, 0 | 0 codes | kickback | met |
| slowest decision before the falling edge, 13 ns clock high at 3.0 V (project's row, 1 ns) | 4.10, 1.00, 4.65, 6.68 ns | 0.003 ns | kickback | met |
| codes with a 13 ns clock high (project's row, no change) | 0, 0, 1, 0 | -1 code | kickback | open at ss_cold, where the threshold's shift with the clock's duty moves a charge at a code edge (see `signoff/pending`) |
| window clock gate changes with the clock low (project's row, 0.5 V) | 1.7 to 2.9 mV | 0.50 V | window | met |
| comparator offset, 10 mismatch samples at tt (project's row, 5 mV) | -0.59 to 1.62 mV | 3.4 mV | offset | met |
| measure leg against zero leg, 10 mismatch samples at tt (project's row, 10 ps) | -2.65 to 3.54 ps | 6.5 ps | window | met |
| trim reach, 10 mismatch samples at each corner (project's row, 1 step) | worst 12.50, -0.02, -1.14, 0.82 steps | -2.14 steps | trim_reach | open, 5 of 40 samples miss at ss_hot, ss_cold and ff_cold (see `signoff/pending`) |
| event high at arming opens no window (project's row) | 0 at every corner | | window | met |
| late event inside the excess, ff_cold (project's row, code 1 or more) | 32 | 31 codes | late_event | met |
| time noise, stretch (10 ps) | 7.13 to 7.65 ps, an estimate from .noise | 2.35 ps | noise | met |
| logic bench and reset test (0 failures, 0 unknown outputs) | 0 and 0 | | logic | met |
| model agreement, DNL, logic flow | not built yet | | | open |

That run ended SIGNOFF OPEN for `signoff/rowtick.toml`, with only the rows
listed in `signoff/pending` failing, and SIGNOFF PASS for
`signoff/charge_cell.toml` and `signoff/boost_amp.toml`, whose drawn blocks
are DRC-clean and LVS-matched, meet their rows extracted at every corner,
and catch the planted layout fault. The error model, the linearity run and
the logic's OpenROAD flow are not built yet.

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
| `channel` | 4 (zero, full, 15 ns, early event) | 563 s, against 626 s before KLU and the shorter gaps, the two run side by side | tt |
| `trim` | 5, 7 or 8, from 5 or 8 (8 at tt, where the neighbour wins) | 1311 s, with no earlier figure | tt |
| `supply` | 9, 11 or 12, from 9 or 12 (12 at tt) | 1974 s, against about 30 min before on a quieter machine | tt |
| `late_event` | 4, from 5 | 633 s, against 807 s | ff_cold |
| `bash .ci/run` on a fresh clone, 8 cores | | 54 minutes for commit f89c123, with the trim reach's samples at every corner (65 minutes for commit 0ccbd38) | all |

The trim and supply counts depend on the neighbour step: 5 when the first
computed code is kept, 7 when the neighbour is tried and loses, and 8 when it
wins and its 15 ns interval is converted on its own. The supply bench adds
zero and 15 ns at 3.0 and 3.6 V.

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
| `window_charge` | 2 (3.0 and 3.6 V) | 520 s | unchanged |
| `kickback` | 4 (3.0, 3.3 and 3.6 V, and the 13 ns clock high at 3.0 V) | 334 s | unchanged |
| `trim_reach` | 10 mismatch samples | 204 s | 169 s, the two run side by side, with the same figures |
| `offset` | 10 mismatch samples, 14 steps each | 244 s | 214 s, the two run side by side, with the same figures |
| `noise` | 1, with several decks | 99 s | unchanged |

A mismatch sample of the window bench is judged on its legs alone, so it
stops after the measure slot. A trim reach sample solves its code 31
operating point once, inside the transient, and the trim reach and offset
decks change their trim code or level with `alter` instead of parsing the
deck again at every step. KLU and shorter window slots were tried and
moved the figures, and the design notes (Run time) give the measurements.

## Documents

| file | contents |
|---|---|
| `doc/datasheet.rst` | ports, operation, trim and the main curves |
| `doc/design_review.rst` | the failing cases found in the plan, their fixes and the benches that cover them |
| `doc/design_notes.rst` | every design failure met, with its cause and fix |
| `doc/results.md` | every row at every corner of the CI run, the crossings and the zero-code mismatch run, generated by `doc/results.py` from the values kept in `doc/results/` |

## Tools and set-up

The project needs these tools on the machine: `ngspice` (45, with the kit's
OSDI models), Icarus Verilog (`iverilog`, `vvp`), KLayout (0.30, run in
batch with `klayout -zz` and the kit's PCells), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the
sign-off command. Only SIGNOFF PASS, the last line of `signoff run`, is
signed off. `make layout` draws the charging cell and the boost amplifier
into `build/layout/` with `layout/draw.py`, and every target that simulates
runs it first (`make layout-images` redraws their pictures in `doc/`).

Two commands do all the set-up on a fresh machine and run the work, and
three more keep the records that CI does not make:

| command | what it does |
|---|---|
| `make channel` | installs the Python packages, checks the tools, builds the logic's co-simulation image and runs the whole-channel deck at typical (`CORNER=ss_hot` and so on for the others) |
| `make test` | the same set-up, then the unit tests of the measurement and trim code, the RTL testbench in Icarus, and `signoff run` on each configuration in `signoff/` |
| `make crossings` | each block's short bench at the crossings of the ranges, recorded in `doc/results/crossings.csv` |
| `make mismatch-zero` | the zero conversion at ff_cold in ten mismatch samples, recorded in `doc/results/mismatch.csv` |
| `make results RUN="..." VALUES=...` | keeps a whole run's values as `doc/results/ci.csv` and writes `doc/results.md` |

`make test` is the test command, and CI runs it through `.ci/run`, which
first installs `make`, `patch` and `rsync` from Debian where they are missing.
