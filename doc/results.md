Figures from the clean-clone CI run (bash .ci/run) of this version, written by doc/results.py from the run's values.
A blank cell is a corner the row does not cover or a run that gave no value.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | netlist |
|---|---|---|---|---|---|---|---|
| function_typical | >= 873 and <= 927 | codes | 912 |  |  |  | schematic |
| function_corners | >= 384 and <= 497 | codes | 439 | 398 | 400 | 489 | schematic |
| charge_power | <= 1.6 | mW | 0.9188 |  |  |  | schematic |
| zero_code | >= 10 and <= 100 | codes | 38 | 50 | 51 | 23 | schematic |
| span_trimmed | >= 892 and <= 908 | codes | 904 | 900 | 901 | 897 | schematic |
| interval_15ns_typical | >= 430 and <= 434 | codes | 433.1 |  |  |  | schematic |
| interval_15ns_corners | >= 428 and <= 436 | codes | 433.1 | 433 | 432.5 | 433.4 | schematic |
| supply_sensitivity | <= 2 | LSB | 3 | 2 | 3 | 3 | schematic |
| ramp_nonlinearity | <= 1.56 | mV | 0.2379 | 0.6839 | 0.3058 | 0.2417 | schematic |
| boost_stability | >= 60 | deg | 72.42 | 74.83 | 71.82 | 69.79 | schematic |
| startup | <= 2000 | ns | 1690 | 2154 | 2186 | 2058 | schematic |
| model_agreement | <= 3 | LSB |  |  |  |  | not measured |
| dnl | <= 0.9 | LSB |  |  |  |  | not measured |
| dnl_stretch (stretch) | <= 0.5 | LSB |  |  |  |  | not measured |
| time_noise_stretch (stretch) | <= 10 | ps | 8.73 | 8.881 | 8.3 | 8.639 | schematic |
| logic_bench | <= 0 | count | 0 |  |  |  | configured |
| logic_reset | <= 0 | count | 0 |  |  |  | configured |
| flow_setup | >= 0 | ns |  |  |  |  | not measured |
| flow_hold | >= 0 | ns |  |  |  |  | not measured |
| flow_routing | <= 0 | count |  |  |  |  | not measured |
| early_event | >= 1 | flag | 1 | 1 | 1 | 1 | schematic |
| startup_current | >= -1 and <= 1 | % | -0.007313 | -0.1945 | 0.1924 | 0.2195 | schematic |
