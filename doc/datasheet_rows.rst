.. Written by doc/results.py from the values kept in doc/results/.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - samples or supplies
     - netlist
     - run
     - status
   * - ``function_typical``
     - 873 to 927 codes
     - 909
     -
     -
     -
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``function_corners``
     - 384 to 497 codes
     - 436
     - 397
     - 396
     - 483
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``charge_power``
     - at most 1.6 mW
     - 1.109
     -
     -
     -
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``zero_code``
     - 10 to 100 codes
     - 82
     - 86
     - 86
     - 77
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``span_trimmed``
     - 892 to 908 codes
     - 901
     - 898
     - 901
     - 899
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``interval_15ns_typical``
     - 430 to 434 codes
     - 432.5
     -
     -
     -
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``interval_15ns_corners``
     - 428 to 436 codes
     - 432.5
     - 432
     - 431.5
     - 431.5
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``supply_sensitivity``
     - at most 2 LSB
     - 1
     - 1
     - 0
     - 1
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``ramp_nonlinearity``
     - at most 1.56 mV
     - 0.06136
     - 0.4774
     - 0.2689
     - 0.06329
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``boost_stability``
     - at least 60 deg
     - 70.46
     - 73.1
     - 69.62
     - 67.46
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``startup``
     - at most 2000 ns
     - 1091
     - 1257
     - 1019
     - 1113
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``model_agreement``
     - at most 3 LSB
     - 1
     - 2
     - 1
     - 0
     -
     - model against transistors
     - CI d7ae48d
     - met
   * - ``dnl``
     - at most 0.9 LSB
     -
     -
     -
     -
     - 0.08942 to 0.4736 over 10 runs, worst tt sample 9
     - model
     - CI d7ae48d
     - met
   * - ``dnl_stretch`` (stretch)
     - at most 0.5 LSB
     -
     -
     -
     -
     - 0.08942 to 0.4736 over 10 runs, worst tt sample 9
     - model
     - CI d7ae48d
     - met
   * - ``time_noise_stretch`` (stretch)
     - at most 10 ps
     - 8.112
     - 8.276
     - 7.763
     - 7.983
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``logic_bench``
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL
     - CI d7ae48d
     - met
   * - ``logic_reset``
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL
     - CI d7ae48d
     - met
   * - ``flow_setup``
     - at least 0 ns
     - 0.2339
     -
     -
     -
     -
     - routed logic
     - CI d7ae48d
     - met
   * - ``flow_hold``
     - at least 0 ns
     - 0.0948
     -
     -
     -
     -
     - routed logic
     - CI d7ae48d
     - met
   * - ``flow_routing``
     - at most 0
     - 0
     -
     -
     -
     -
     - routed logic
     - CI d7ae48d
     - met

.. list-table:: Rows of the project
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - samples or supplies
     - netlist
     - run
     - status
   * - ``early_event``
     - at least 1
     - 1
     - 1
     - 1
     - 1
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``window_legs``
     - -10 to 10 ps
     -
     -
     -
     -
     - -2.622 to 3.568 over 10 runs, worst tt sample 7
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``window_held_event``
     - at most 0
     - 0
     - 0
     - 0
     - 0
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``late_event_code``
     - at least 1 code
     -
     -
     -
     - 60
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``startup_current``
     - -1 to 1 %
     - -0.0632
     - 0.02639
     - -0.1851
     - -0.1228
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``trim_reach``
     - at least 1 steps
     -
     -
     -
     -
     - -1.127 to 15.27 over 40 runs, worst ss_cold sample 1
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - unmet in 5 of 40 runs
   * - ``kickback_drift``
     - at most 1 codes
     - 0
     - 0
     - 0
     - 1
     -
     - schematic
     - CI d7ae48d
     - met
   * - ``clock_high_minimum``
     - at most 0 codes
     - 0
     - 0
     - 0
     - 0
     -
     - schematic
     - CI d7ae48d
     - met
   * - ``decision_slack``
     - at least 1 ns
     - 11.78
     - 11.35
     - 11.85
     - 12.04
     -
     - schematic
     - CI d7ae48d
     - met
   * - ``decision_slack_mismatch``
     - at least 1 ns
     -
     -
     -
     -
     - 11.17 to 11.36 over 10 runs, worst ss_hot sample 8
     - schematic
     - CI d7ae48d
     - met
   * - ``clock_gate_low``
     - at most 0.5 V
     - 0.002507
     - 0.001748
     - 0.002516
     - 0.002925
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``comparator_offset``
     - -5 to 5 mV
     -
     -
     -
     -
     - -3.049 to 1.593 over 10 runs, worst tt sample 1
     - schematic
     - CI d7ae48d
     - met
   * - ``window_charge``
     - at most 0.5 LSB
     -
     -
     -
     -
     - 0.1646 to 0.3398 over 8 runs, worst ss_hot vdd=3.6
     - schematic, charge_cell and boost_amp extracted
     - CI d7ae48d
     - met
   * - ``code_widths``
     - at most 0.9 LSB
     -
     -
     -
     -
     - 0.06229 to 0.1727 over 8 runs, worst ss_cold logic_delay=1.21n
     - schematic
     - CI d7ae48d
     - met
   * - ``code_edges``
     - at most 0.2 LSB
     -
     -
     -
     -
     - 0.06229 to 0.1727 over 8 runs, worst ss_cold logic_delay=1.21n
     - schematic
     - CI d7ae48d
     - met
   * - ``logic_output_latest``
     - at most 1.21 ns
     - 1.207
     -
     -
     -
     -
     - routed logic
     - CI d7ae48d
     - met
   * - ``logic_output_earliest``
     - at least 0.3 ns
     - 0.3425
     -
     -
     -
     -
     - routed logic
     - CI d7ae48d
     - met

.. list-table:: Runs
   :header-rows: 1

   * - run
     - what ran
   * - CI d7ae48d
     - the clean-clone CI run (bash .ci/run, 8 cores, 75 minutes) of commit d7ae48d, charging cell and boost amplifier extracted, other blocks schematic; it ended SIGNOFF OPEN with only the rows of signoff/pending failing
