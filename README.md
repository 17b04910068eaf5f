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

Every figure below is from the schematic, simulated by the benches of
`signoff/rowtick.toml` in a `signoff run` of the whole configuration at the
specification's corners (tt, ss_hot, ss_cold, ff_cold). Nothing is drawn or
extracted yet. The full table, corner by corner, is `doc/results.md`, and
the rows still open are in `signoff/pending` with their reasons.

| row (specification's limit) | figure over tt, ss_hot, ss_cold, ff_cold | bench | status |
|---|---|---|---|
| span at trim code 16, tt (873 to 927 codes) | 912 | channel | met |
| 15 ns, unscaled, trim code 16 (384 to 497 codes) | 398 to 489 | channel | met |
| early event gives no_event (project's row) | 1 at every corner | channel | met |
| charging power, tt (at most 1.6 mW) | 0.92 mW | channel | met |
| zero code before trim (10 to 100) | 23 to 51 | trim | met |
| span after trim (892 to 908) | 897 to 904 | trim | met |
| 15 ns after trim, tt (430 to 434) and corners (428 to 436) | 432.5 to 433.4 | trim | met |
| supply drift (at most 2 LSB) | 2 LSB at ss_hot, 3 at the other corners | supply | open |
| ramp nonlinearity (at most 1.56 mV) | 0.24 to 0.68 mV | ramp | met on the schematic; the row asks for the extracted cell |
| boost phase margin (at least 60 degrees) | 69.8 to 74.8 | boost | met |
| start-up (at most 2000 ns) | 1690 to 2186 ns | startup | open |
| start-up current against the trim law (project's row, 1 %) | -0.19 to 0.22 % | startup | met |
| time noise, stretch (10 ps) | 8.3 to 8.9 ps, an estimate from .noise | noise | met |
| logic bench and reset test (0 failures, 0 unknown outputs) | 0 and 0 | logic | met |
| model agreement, DNL, logic flow | not built yet | | open |

The verdict of that run is SIGNOFF OPEN: every failure is on the pending
list. The error model, the linearity run, the logic's OpenROAD flow and the
layout of the charge cell and boost amplifier are not built yet.

## Run times

| what | figure | run |
|---|---|---|
| one whole-channel conversion at tt, one thread | about 137 s of CPU | `signoff sim` of the channel bench at tt: 549 s of user time for its four conversions |
| `bash .ci/run` on a fresh clone, 8 cores | 43 minutes, ending SIGNOFF OPEN | the clean-clone CI run of this version |

A conversion is held to 60 s of CPU by aim and misses it, which is listed
in `signoff/pending`. Each clock edge costs about 130 timepoints of a few
picoseconds in the window's buffers and tracking stage, and each timepoint
about 25 ms for roughly 400 PSP devices.

## Documents

| file | contents |
|---|---|
| `doc/datasheet.rst` | ports, operation, trim and the main curves |
| `doc/design_review.rst` | the failing cases found in the plan, their fixes and the benches that cover them |
| `doc/design_notes.rst` | every design failure met, with its cause and fix |
| `doc/results.md` | every row at every corner, generated by `doc/results.py` |

## Tools and set-up

The project needs these tools on the machine: `ngspice` (45, with the kit's
OSDI models), Icarus Verilog (`iverilog`, `vvp`), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the
sign-off command. Only SIGNOFF PASS, the last line of `signoff run`, is
signed off.

Two commands do all the set-up on a fresh machine and run the work:

| command | what it does |
|---|---|
| `make channel` | installs the Python packages, checks the tools, builds the logic's co-simulation image and runs the whole-channel deck at typical (`CORNER=ss_hot` and so on for the others) |
| `make test` | the same set-up, then the unit tests of the measurement and trim code, the RTL testbench in Icarus, and `signoff run` on each configuration in `signoff/` |

`make test` is the test command, and CI runs it through `.ci/run`, which
first installs `make`, `patch` and `rsync` from Debian where they are missing.
