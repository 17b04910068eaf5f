Figures from the first whole sign-off run, written by doc/results.py from the run's values.
A blank cell is a corner the row does not cover or a run that gave no value.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | netlist |
|---|---|---|---|---|---|---|---|
| function_typical | >= 873 and <= 927 | codes | 913 |  |  |  | schematic |
| function_corners | >= 384 and <= 497 | codes |  |  |  |  | not measured |
| charge_power | <= 1.6 | mW | 0.9188 |  |  |  | schematic |
| zero_code | >= 10 and <= 100 | codes |  |  |  |  | not measured |
| span_trimmed | >= 892 and <= 908 | codes |  |  |  |  | not measured |
| interval_15ns_typical | >= 430 and <= 434 | codes | 433.1 |  |  |  | schematic |
| interval_15ns_corners | >= 428 and <= 436 | codes |  |  |  |  | not measured |
| supply_sensitivity | <= 2 | LSB |  |  |  |  | not measured |
| ramp_nonlinearity | <= 1.56 | mV | 0.2379 | 0.684 | 0.3059 | 0.2417 | schematic |
| boost_stability | >= 60 | deg | 72.43 | 74.83 | 71.83 | 69.8 | schematic |
| startup | <= 2000 | ns | 2194 | 2607 | 2466 | 2130 | schematic |
| model_agreement | <= 3 | LSB |  |  |  |  | not measured |
| dnl | <= 0.9 | LSB |  |  |  |  | not measured |
| dnl_stretch (stretch) | <= 0.5 | LSB |  |  |  |  | not measured |
| time_noise_stretch (stretch) | <= 10 | ps | 8.731 | 8.882 | 8.301 | 8.641 | schematic |
| logic_bench | <= 0 | count | 0 |  |  |  | configured |
| logic_reset | <= 0 | count | 0 |  |  |  | configured |
| flow_setup | >= 0 | ns |  |  |  |  | not measured |
| flow_hold | >= 0 | ns |  |  |  |  | not measured |
| flow_routing | <= 0 | count |  |  |  |  | not measured |
| early_event | >= 1 | flag |  |  |  |  | not measured |
| startup_current | >= -1 and <= 1 | % | -0.00789 | -0.2013 | 0.1914 | 0.2194 | schematic |
