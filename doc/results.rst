.. Typed out by doc/results_table.py from the tables of a signoff run; do not edit.

Results
=======

From the clean-clone CI run of d1bf868.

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
     - 4.016
     - bit
     - tt
     - 4.016
     - 4.016
     - met
   * - Supply power at 500 MS/s with the ladder off
     - at most 4
     - 1.7125
     - mW
     - tt
     - 1.7125
     - 1.7125
     - met
   * - Largest gap between model and transistor transition levels
     - at most 3
     - 2.53
     - mV
     - tt
     - 2.53
     - 2.53
     - met
   * - Model ENOB at Nyquist after calibration
     - at least 3.75
     - 3.8528
     - bit
     - ss_hot
     - 3.8528
     - 4.0038
     - met (stretch)
   * - Smallest threshold step between adjacent trim codes
     - at least 3
     - 2.3125
     - mV
     - ss_cold
     - 2.3125
     - 4.25
     - missed
   * - Largest threshold step between adjacent trim codes
     - at most 6
     - 4.8125
     - mV
     - ff_cold
     - 2.8125
     - 4.8125
     - met
   * - Threshold shift from the mid code to the lowest code
     - at least 45
     - 40.812
     - mV
     - ss_cold
     - 40.812
     - 70.562
     - missed
   * - Threshold shift from the mid code to the highest code
     - at least 45
     - 36.938
     - mV
     - ss_cold
     - 36.938
     - 66.188
     - missed
   * - Clock edge to half-supply output split at 2 mV overdrive
     - at most 0.8
     - 0.788
     - ns
     - ss_cold
     - 0.4398
     - 0.788
     - met
   * - Differential kickback at the comparator input through 200 ohm
     - at most 4
     - 4.0476
     - mV
     - ff_cold
     - 2.9787
     - 4.0476
     - missed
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
     - -0.12
     - ns
     - tt
     - -0.12
     - -0.12
     - missed
   * - Worst hold slack of the routed logic, slow and fast corners
     - at least 0
     - 0.097
     - ns
     - tt
     - 0.097
     - 0.097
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
     - 3.75
     - mV
     - ss_cold
     - 2.25
     - 3.75
     - met
   * - Earliest DEC change after the logic's clock, after full-scale steps
     - at least 0.1
     - 0.1994
     - ns
     - ff_cold
     - 0.1994
     - 0.2587
     - met
   * - Latest DEC change after the logic's clock, on the ramp
     - at most 1
     - 0.883
     - ns
     - ss_cold
     - 0.5033
     - 0.883
     - met
   * - Model DNL after calibration, worst of codes 1 to 14
     - at most 0.5
     - 0.237
     - LSB
     - ss_hot
     - 0.163
     - 0.237
     - met
   * - Model INL after calibration, against the nominal levels
     - at most 0.5
     - 0.273
     - LSB
     - ss_cold
     - 0.093
     - 0.273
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
     - 0.788
     - ns
     - ss_cold
     - 0.4398
     - 0.788
     - met
