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
     - CI 8cc8752
     - met
   * - ``function_corners``
     - 384 to 497 codes
     - 436
     - 396
     - 396
     - 484
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``charge_power``
     - at most 1.6 mW
     - 1.017
     -
     -
     -
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``zero_code``
     - 10 to 100 codes
     - 61
     - 71
     - 71
     - 50
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``span_trimmed``
     - 892 to 908 codes
     - 901
     - 897
     - 901
     - 899
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``interval_15ns_typical``
     - 430 to 434 codes
     - 432.5
     -
     -
     -
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``interval_15ns_corners``
     - 428 to 436 codes
     - 432.5
     - 432.4
     - 431.5
     - 431.5
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``supply_sensitivity``
     - at most 2 LSB
     - 1
     - 1
     - 0
     - 0
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``ramp_nonlinearity``
     - at most 1.56 mV
     - 0.06143
     - 0.5506
     - 0.297
     - 0.05964
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``boost_stability``
     - at least 60 deg
     - 70.46
     - 73.1
     - 69.62
     - 67.46
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``startup``
     - at most 2000 ns
     - 1091
     - 1257
     - 1019
     - 1113
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``model_agreement``
     - at most 3 LSB
     - 1
     - 2
     - 1
     - 0
     -
     - model against transistors
     - CI 8cc8752
     - met
   * - ``dnl``
     - at most 0.9 LSB
     -
     -
     -
     -
     - 0.08632 to 0.4536 over 10 runs, worst tt sample 9
     - model
     - CI 8cc8752
     - met
   * - ``dnl_stretch`` (stretch)
     - at most 0.5 LSB
     -
     -
     -
     -
     - 0.08632 to 0.4536 over 10 runs, worst tt sample 9
     - model
     - CI 8cc8752
     - met
   * - ``time_noise_stretch`` (stretch)
     - at most 10 ps
     - 7.582
     - 7.466
     - 7.127
     - 7.654
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``logic_bench``
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL
     - CI 8cc8752
     - met
   * - ``logic_reset``
     - at most 0
     - 0
     -
     -
     -
     -
     - RTL
     - CI 8cc8752
     - met
   * - ``flow_setup``
     - at least 0 ns
     - 0.2339
     -
     -
     -
     -
     - routed logic
     - CI 8cc8752
     - met
   * - ``flow_hold``
     - at least 0 ns
     - 0.0948
     -
     -
     -
     -
     - routed logic
     - CI 8cc8752
     - met
   * - ``flow_routing``
     - at most 0
     - 0
     -
     -
     -
     -
     - routed logic
     - CI 8cc8752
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
     - CI 8cc8752
     - met
   * - ``window_legs``
     - -10 to 10 ps
     -
     -
     -
     -
     - -2.653 to 3.537 over 10 runs, worst tt sample 7
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``window_held_event``
     - at most 0
     - 0
     - 0
     - 0
     - 0
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``late_event_code``
     - at least 1 code
     -
     -
     -
     - 32
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``startup_current``
     - -1 to 1 %
     - -0.0632
     - 0.02639
     - -0.1851
     - -0.1228
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``trim_reach``
     - at least 1 steps
     -
     -
     -
     -
     - -1.142 to 15.27 over 40 runs, worst ss_cold sample 1
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - unmet in 5 of 40 runs
   * - ``kickback_drift``
     - at most 1 codes
     - 0
     - 0
     - 1
     - 0
     -
     - schematic
     - CI 8cc8752
     - met
   * - ``clock_high_minimum``
     - at most 0 codes
     - 0
     - 0
     - 1 (unmet)
     - 0
     -
     - schematic
     - CI 8cc8752
     - unmet at ss_cold
   * - ``decision_slack``
     - at least 1 ns
     - 4.104
     - 1.003
     - 4.655
     - 6.683
     -
     - schematic
     - CI 8cc8752
     - met
   * - ``clock_gate_low``
     - at most 0.5 V
     - 0.002503
     - 0.001749
     - 0.002516
     - 0.002925
     -
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met
   * - ``comparator_offset``
     - -5 to 5 mV
     -
     -
     -
     -
     - -0.593 to 1.62 over 10 runs, worst tt sample 6
     - schematic
     - CI 8cc8752
     - met
   * - ``window_charge``
     - at most 0.5 LSB
     -
     -
     -
     -
     - 0.1248 to 0.3048 over 8 runs, worst ss_hot vdd=3.6
     - schematic, charge_cell and boost_amp extracted
     - CI 8cc8752
     - met

.. list-table:: Runs
   :header-rows: 1

   * - run
     - what ran
   * - CI 8cc8752
     - the clean-clone CI run (bash .ci/run, 8 cores, 59 minutes) of commit 8cc8752, charging cell and boost amplifier extracted, other blocks schematic; it ended SIGNOFF OPEN with only the rows of signoff/pending failing
