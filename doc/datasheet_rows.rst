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
     - 908
     -
     -
     -
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``function_corners``
     - 384 to 497 codes
     - 436
     - 397
     - 396
     - 483
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``charge_power``
     - at most 1.6 mW
     - 1.071
     -
     -
     -
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``zero_code``
     - 10 to 100 codes
     - 79
     - 86
     - 87
     - 71
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``span_trimmed``
     - 892 to 908 codes
     - 900
     - 897
     - 901
     - 898
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``interval_15ns_typical``
     - 430 to 434 codes
     - 432
     -
     -
     -
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``interval_15ns_corners``
     - 428 to 436 codes
     - 432
     - 431.4
     - 432.5
     - 432
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``supply_sensitivity``
     - at most 2 LSB
     - 0
     - 1
     - 0
     - 0
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``ramp_nonlinearity``
     - at most 1.56 mV
     - 0.06143
     - 0.5506
     - 0.297
     - 0.05964
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``boost_stability``
     - at least 60 deg
     - 70.46
     - 73.1
     - 69.62
     - 67.46
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``startup``
     - at most 2000 ns
     - 1091
     - 1257
     - 1019
     - 1113
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``model_agreement``
     - at most 3 LSB
     - 1
     - 2
     - 1
     - 1
     -
     - model against transistors
     - CI d398115
     - met
   * - ``dnl``
     - at most 0.9 LSB
     -
     -
     -
     -
     - 0.08635 to 0.4535 over 10 runs, worst tt sample 9
     - model
     - CI d398115
     - met
   * - ``dnl_stretch`` (stretch)
     - at most 0.5 LSB
     -
     -
     -
     -
     - 0.08635 to 0.4535 over 10 runs, worst tt sample 9
     - model
     - CI d398115
     - met
   * - ``time_noise_stretch`` (stretch)
     - at most 10 ps
     - 8.212
     - 8.465
     - 7.868
     - 8.037
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``logic_bench``
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL
     - CI d398115
     - met
   * - ``logic_reset``
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL
     - CI d398115
     - met
   * - ``flow_setup``
     - at least 0 ns
     - 0.2339
     -
     -
     -
     -
     - routed logic
     - CI d398115
     - met
   * - ``flow_hold``
     - at least 0 ns
     - 0.0948
     -
     -
     -
     -
     - routed logic
     - CI d398115
     - met
   * - ``flow_routing``
     - at most 0
     - 0
     -
     -
     -
     -
     - routed logic
     - CI d398115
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
     - CI d398115
     - met
   * - ``window_legs``
     - -10 to 10 ps
     -
     -
     -
     -
     - -2.653 to 3.537 over 10 runs, worst tt sample 7
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``window_held_event``
     - at most 0
     - 0
     - 0
     - 0
     - 0
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``late_event_code``
     - at least 1 code
     -
     -
     -
     - 54
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``startup_current``
     - -1 to 1 %
     - -0.0632
     - 0.02639
     - -0.1851
     - -0.1228
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``trim_reach``
     - at least 1 steps
     -
     -
     -
     -
     - -1.142 to 15.27 over 40 runs, worst ss_cold sample 1
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - unmet in 5 of 40 runs
   * - ``kickback_drift``
     - at most 1 codes
     - 1
     - 0
     - 0
     - 1
     -
     - schematic
     - CI d398115
     - met
   * - ``clock_high_minimum``
     - at most 0 codes
     - 0
     - 0
     - 0
     - 0
     -
     - schematic
     - CI d398115
     - met
   * - ``decision_slack``
     - at least 1 ns
     - 11.87
     - 11.42
     - 11.83
     - 12.15
     -
     - schematic
     - CI d398115
     - met
   * - ``decision_slack_mismatch``
     - at least 1 ns
     -
     -
     -
     -
     - 11.33 to 11.49 over 10 runs, worst ss_hot sample 10
     - schematic
     - CI d398115
     - met
   * - ``clock_gate_low``
     - at most 0.5 V
     - 0.002503
     - 0.001749
     - 0.002516
     - 0.002925
     -
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``comparator_offset``
     - -5 to 5 mV
     -
     -
     -
     -
     - -2.699 to 1.928 over 10 runs, worst tt sample 9
     - schematic
     - CI d398115
     - met
   * - ``window_charge``
     - at most 0.5 LSB
     -
     -
     -
     -
     - 0.06528 to 0.3173 over 8 runs, worst ss_hot vdd=3.6
     - schematic, charge_cell and boost_amp extracted
     - CI d398115
     - met
   * - ``code_edges``
     - at most 0.2 LSB
     - 0.3593 (unmet)
     - 0.2967 (unmet)
     - 0.7185 (unmet)
     - 0.4533 (unmet)
     -
     - schematic
     - CI d398115
     - unmet in 4 of 4 runs

.. list-table:: Runs
   :header-rows: 1

   * - run
     - what ran
   * - CI d398115
     - the clean-clone CI run (bash .ci/run, 8 cores, 82 minutes) of commit d398115, charging cell and boost amplifier extracted, other blocks schematic; it ended SIGNOFF OPEN with only the rows of signoff/pending failing
