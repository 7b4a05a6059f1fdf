.. Typed out by doc/results_table.py from the tables of a signoff run; do not edit.

Results
=======

From the clean-clone CI run of 5a7394e (bash .ci/run), with cmp_t140 extracted.

albrix
------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Output codes seen on a full-scale ramp after calibration
     - at least 16
     - 16
     - 
     - tt
     - 16
     - 16
     - met
   * - Code reversals on a rising full-scale ramp after calibration
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - ENOB, 128 coherent samples of 238.28125 MHz at 500 MS/s
     - at least 3.5
     - 4.0299
     - bit
     - tt
     - 4.0299
     - 4.0299
     - met
   * - Supply power at 500 MS/s with the ladder off
     - at most 4
     - 1.712
     - mW
     - tt
     - 1.712
     - 1.712
     - met
   * - Largest gap between model and transistor transition levels
     - at most 3
     - 2.27
     - mV
     - tt
     - 2.27
     - 2.27
     - met
   * - Model ENOB at Nyquist after calibration
     - at least 3.75
     - 3.8884
     - bit
     - ff_cold
     - 3.8884
     - 3.9471
     - met (stretch)
   * - Smallest threshold step between adjacent trim codes
     - at least 3
     - 2.375
     - mV
     - ss_cold
     - 2.375
     - 4.1875
     - missed
   * - Largest threshold step between adjacent trim codes
     - at most 6
     - 4.75
     - mV
     - ff_cold
     - 2.8125
     - 4.75
     - met
   * - Threshold shift from the mid code to the lowest code
     - at least 45
     - 40.438
     - mV
     - ss_cold
     - 40.438
     - 68.562
     - missed
   * - Threshold shift from the mid code to the highest code
     - at least 45
     - 36.812
     - mV
     - ss_cold
     - 36.812
     - 64.438
     - missed
   * - Clock edge to half-supply output split at 2 mV overdrive
     - at most 0.8
     - 0.7965
     - ns
     - ss_cold
     - 0.4568
     - 0.7965
     - met
   * - Differential kickback at the comparator input through 200 ohm
     - at most 4
     - 2.3523
     - mV
     - ff_cold
     - 1.9621
     - 2.3523
     - met
   * - Worst residual threshold error after the search, either prior code
     - at most 5
     - 
     - mV
     - 
     - 
     - 
     - not measured
   * - Failures of the self-checking logic bench around the model
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - Unknown output bits after reset in Icarus
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - Worst setup slack of the routed logic, slow and fast corners
     - at least 0
     - -0.122
     - ns
     - tt
     - -0.122
     - -0.122
     - missed
   * - Worst hold slack of the routed logic, slow and fast corners
     - at least 0
     - 0.071
     - ns
     - tt
     - 0.071
     - 0.071
     - met
   * - Routing and antenna violations of the routed logic
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - On-chip variation derate applied to the flow's timing
     - at least 5
     - 5
     - %
     - tt
     - 5
     - 5
     - met
   * - Mean residual after the search, both priors averaged, with its sign
     - at least -1, at most 1
     - 
     - mV
     - 
     - 
     - 
     - not measured
   * - CAL_SAT after the start-up search of the sine run
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met
   * - Largest distance of a ramp transition from its nominal level after calibration
     - at most 6
     - 4.25
     - mV
     - ss_cold
     - 1.75
     - 4.25
     - met
   * - Earliest DEC change after the logic's clock, after full-scale steps
     - at least 0.1
     - 0.2143
     - ns
     - ff_cold
     - 0.2143
     - 0.2672
     - met
   * - Latest DEC change after the logic's clock, on the ramp
     - at most 1
     - 0.8978
     - ns
     - ss_hot
     - 0.513
     - 0.8978
     - met
   * - Model DNL after calibration, worst of codes 1 to 14
     - at most 0.5
     - 0.228
     - LSB
     - ss_cold
     - 0.157
     - 0.228
     - met
   * - Model INL after calibration, against the nominal levels
     - at most 0.5
     - 0.323
     - LSB
     - ss_cold
     - 0.181
     - 0.323
     - met

cmp_t140
--------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Clock edge to half-supply output split at 2 mV overdrive, extracted layout
     - at most 0.8
     - 0.7965
     - ns
     - ss_cold
     - 0.4568
     - 0.7965
     - met
