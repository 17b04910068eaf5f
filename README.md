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
`signoff/rowtick.toml` in a `signoff run` of the whole configuration (tt,
ss_hot, ss_cold and ff_cold as the specification's corners define them).
Nothing is drawn or extracted yet. Rows still open are listed in
`signoff/pending` with their reasons.

RESULTS_TABLE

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
