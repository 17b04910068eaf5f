# Results

Written by doc/results.py from the values that each run left, kept in doc/results/.

## Sign-off corners

Figures from the clean-clone CI run (bash .ci/run, 8 cores, 75 minutes) of commit d7ae48d, charging cell and boost amplifier extracted, other blocks schematic; it ended SIGNOFF OPEN with only the rows of signoff/pending failing.
A blank cell is a corner the row does not cover or a run that gave no value.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | other runs | netlist |
|---|---|---|---|---|---|---|---|---|
| function_typical | >= 873 and <= 927 | codes | 909 |  |  |  |  | schematic |
| function_corners | >= 384 and <= 497 | codes | 436 | 397 | 396 | 483 |  | schematic |
| charge_power | <= 1.6 | mW | 1.109 |  |  |  |  | schematic |
| zero_code | >= 10 and <= 100 | codes | 82 | 86 | 86 | 77 |  | schematic |
| span_trimmed | >= 892 and <= 908 | codes | 901 | 898 | 901 | 899 |  | schematic |
| interval_15ns_typical | >= 430 and <= 434 | codes | 432.5 |  |  |  |  | schematic |
| interval_15ns_corners | >= 428 and <= 436 | codes | 432.5 | 432 | 431.5 | 431.5 |  | schematic |
| supply_sensitivity | <= 2 | LSB | 1 | 1 | 0 | 1 |  | schematic |
| ramp_nonlinearity | <= 1.56 | mV | 0.06136 | 0.4774 | 0.2689 | 0.06329 |  | schematic |
| boost_stability | >= 60 | deg | 70.46 | 73.1 | 69.62 | 67.46 |  | schematic |
| startup | <= 2000 | ns | 1091 | 1257 | 1019 | 1113 |  | schematic |
| model_agreement | <= 3 | LSB | 1 | 2 | 1 | 0 |  | schematic |
| dnl | <= 0.9 | LSB |  |  |  |  | 0.08942 to 0.4736 over 10 runs (mismatch samples or supplies), worst tt sample 9 | schematic |
| dnl_stretch (stretch) | <= 0.5 | LSB |  |  |  |  | 0.08942 to 0.4736 over 10 runs (mismatch samples or supplies), worst tt sample 9 | schematic |
| time_noise_stretch (stretch) | <= 10 | ps | 8.112 | 8.276 | 7.763 | 7.983 |  | schematic |
| logic_bench | <= 0 | count | 0 |  |  |  |  | configured |
| logic_reset | <= 0 | count | 0 |  |  |  |  | configured |
| flow_setup | >= 0 | ns | 0.2339 |  |  |  |  | configured |
| flow_hold | >= 0 | ns | 0.0948 |  |  |  |  | configured |
| flow_routing | <= 0 | count | 0 |  |  |  |  | configured |
| early_event | >= 1 | flag | 1 | 1 | 1 | 1 |  | schematic |
| window_legs | >= -10 and <= 10 | ps |  |  |  |  | -2.622 to 3.568 over 10 runs (mismatch samples or supplies), worst tt sample 7 | schematic |
| window_held_event | <= 0 | count | 0 | 0 | 0 | 0 |  | schematic |
| late_event_code | >= 1 | code |  |  |  | 60 |  | schematic |
| startup_current | >= -1 and <= 1 | % | -0.0632 | 0.02639 | -0.1851 | -0.1228 |  | schematic |
| trim_reach | >= 1 | steps |  |  |  |  | -1.127 to 15.27 over 40 runs (mismatch samples or supplies), worst ss_cold sample 1 | schematic |
| kickback_drift | <= 1 | codes | 0 | 0 | 0 | 1 |  | schematic |
| clock_high_minimum | <= 0 | codes | 0 | 0 | 0 | 0 |  | schematic |
| decision_slack | >= 1 | ns | 11.78 | 11.35 | 11.85 | 12.04 |  | schematic |
| decision_slack_mismatch | >= 1 | ns |  |  |  |  | 11.17 to 11.36 over 10 runs (mismatch samples or supplies), worst ss_hot sample 8 | schematic |
| clock_gate_low | <= 0.5 | V | 0.002507 | 0.001748 | 0.002516 | 0.002925 |  | schematic |
| comparator_offset | >= -5 and <= 5 | mV |  |  |  |  | -3.049 to 1.593 over 10 runs (mismatch samples or supplies), worst tt sample 1 | schematic |
| window_charge | <= 0.5 | LSB |  |  |  |  | 0.1646 to 0.3398 over 8 runs (mismatch samples or supplies), worst ss_hot vdd=3.6 | schematic |
| code_widths | <= 0.9 | LSB |  |  |  |  | 0.06229 to 0.1727 over 8 runs (mismatch samples or supplies), worst ss_cold logic_delay=1.21n | schematic |
| code_edges | <= 0.2 | LSB |  |  |  |  | 0.06229 to 0.1727 over 8 runs (mismatch samples or supplies), worst ss_cold logic_delay=1.21n | schematic |
| logic_output_latest | <= 1.21 | ns | 1.207 |  |  |  |  | configured |
| logic_output_earliest | >= 0.3 | ns | 0.3425 |  |  |  |  | configured |

## Crossings of the ranges

Figures from make crossings, run on commit eae0d20 with the charging cell and boost amplifier extracted from their layouts. Each block's short bench at the crossings that the sign-off corners do not reach. A blank cell is a run that failed or gave no value, which counts as a failure.

| row | limit | unit | ff_cold_slow_passives | ff_cold_slow_passives vdd=3.0 | ff_cold_slow_passives vdd=3.6 | ff_hot_low_supply | ff_hot_low_supply vdd=3.0 | ff_hot_low_supply vdd=3.6 | ss_cold_fast_passives | ss_cold_fast_passives vdd=3.0 | ss_cold_fast_passives vdd=3.6 | other runs | netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ramp_nonlinearity | <= 1.56 | mV | 0.02495 |  |  | 0.3451 |  |  | 0.1186 |  |  |  | schematic |
| boost_stability | >= 60 | deg | 69.35 |  |  | 75.25 |  |  | 67.63 |  |  |  | schematic |
| startup | <= 2000 | ns | 1086 |  |  | 1052 |  |  | 1238 |  |  |  | schematic |
| window_legs | >= -10 and <= 10 | ps |  |  |  |  |  |  |  |  |  |  | not measured |
| window_held_event | <= 0 | count | 0 |  |  | 0 |  |  | 0 |  |  |  | schematic |
| startup_current | >= -1 and <= 1 | % | -0.1228 |  |  | 0.0586 |  |  | -0.1851 |  |  |  | schematic |
| trim_reach | >= 1 | steps |  |  |  |  |  |  |  |  |  |  | not measured |
| kickback_drift | <= 1 | codes | 1 |  |  | 0 |  |  | 0 |  |  |  | schematic |
| clock_gate_low | <= 0.5 | V | 0.002925 |  |  | 0.001963 |  |  | 0.002516 |  |  |  | schematic |
| comparator_offset | >= -5 and <= 5 | mV |  |  |  |  |  |  |  |  |  |  | not measured |
| window_charge | <= 0.5 | LSB |  | 0.1547 | 0.155 |  | 0.001145 | 0.06007 |  | 0.1809 | 0.2456 |  | schematic |

## Zero code with mismatch

Figures from make mismatch-zero, run alone on commit ab5b254 with the charging cell and boost amplifier extracted from their layouts. The zero conversion at trim code 0 with mismatch in every device, one column a sample. A blank cell is a sample whose run failed.

| row | limit | unit | ff_cold sample 1 | ff_cold sample 2 | ff_cold sample 3 | ff_cold sample 4 | ff_cold sample 5 | ff_cold sample 6 | ff_cold sample 7 | ff_cold sample 8 | ff_cold sample 9 | ff_cold sample 10 | other runs | netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| zero_code_mismatch | >= 10 and <= 100 | codes | 49 | 50 | 48 | 50 | 49 | 50 | 50 | 50 | 49 | 49 |  | schematic |

## RTL testbench on the flow's netlists

The self-checking RTL testbench run in Icarus on the flow's netlists, from make gates on commit e045d77, with the kit's sg13g2_stdcell.v and sg13g2_udp.v, without their specify blocks (zero delay).

| netlist | stage | conversions checked | failures | unknown outputs |
|---|---|---|---|---|
| 1_2_yosys.v | synthesised, before placement | 99 | 0 | 0 |
| 6_final.v | routed, with the clock tree and repair buffers | 99 | 0 | 0 |
