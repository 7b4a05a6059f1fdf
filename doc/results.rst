.. Typed out by doc/results_table.py from the table of a signoff run; do not edit.

From the clean-clone CI run of commit 190a941 (signoff run signoff/albrix.toml), schematic netlists.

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
   * - Smallest threshold step between adjacent trim codes
     - at least 3
     - 3.1562
     - mV
     - ss_cold
     - 3.1562
     - 5.1562
     - met on the schematic
   * - Largest threshold step between adjacent trim codes
     - at most 6
     - 5.8438
     - mV
     - ff_cold
     - 3.6562
     - 5.8438
     - met on the schematic
   * - Threshold shift from the mid code to the lowest code
     - at least 45
     - 54.438
     - mV
     - ss_cold
     - 54.438
     - 83.812
     - met on the schematic
   * - Threshold shift from the mid code to the highest code
     - at least 45
     - 48.406
     - mV
     - ss_cold
     - 48.406
     - 78.781
     - met on the schematic
   * - Worst residual threshold error after the search, either prior code
     - at most 5
     - 4.5
     - mV
     - ss_hot sample 8
     - 0.5
     - 4.5
     - met on the schematic
   * - Clock edge to half-supply output split at 2 mV overdrive
     - at most 0.8
     - 0.6641
     - ns
     - ss_cold
     - 0.4095
     - 0.6641
     - met on the schematic
   * - Differential kickback at the comparator input through 200 ohm
     - at most 4
     - 2.217
     - mV
     - ff_cold
     - 1.8492
     - 2.217
     - met on the schematic
   * - Output codes seen on a full-scale ramp after calibration
     - at least 16
     - 16
     - 
     - tt
     - 16
     - 16
     - met on the schematic
   * - Code reversals on a rising full-scale ramp after calibration
     - at most 0
     - 0
     - 
     - tt
     - 0
     - 0
     - met on the schematic
   * - ENOB, 128 coherent samples of 238.28125 MHz at 500 MS/s
     - at least 3.5
     - 3.7448
     - bit
     - tt
     - 3.7448
     - 3.7448
     - met on the schematic
   * - Supply power at 500 MS/s with the ladder off
     - at most 4
     - 1.4309
     - mW
     - tt
     - 1.4309
     - 1.4309
     - met on the schematic
   * - Largest gap between model and transistor transition levels
     - at most 3
     - 
     - mV
     - 
     - 
     - 
     - not measured
   * - Model ENOB at Nyquist after calibration
     - at least 3.75
     - 
     - bit
     - 
     - 
     - 
     - not measured (stretch)
   * - Failures of the self-checking logic bench around the model
     - at most 0
     - 
     - 
     - 
     - 
     - 
     - not measured
   * - Unknown output bits after reset in Icarus
     - at most 0
     - 
     - 
     - 
     - 
     - 
     - not measured
   * - Worst setup slack of the routed logic, slow and fast corners
     - at least 0
     - 
     - ns
     - 
     - 
     - 
     - not measured
   * - Worst hold slack of the routed logic, slow and fast corners
     - at least 0
     - 
     - ns
     - 
     - 
     - 
     - not measured
   * - Routing and antenna violations of the routed logic
     - at most 0
     - 
     - 
     - 
     - 
     - 
     - not measured
   * - On-chip variation derate applied to the flow's timing
     - at least 5
     - 
     - %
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
     - met on the schematic
   * - Earliest DEC change after the logic's clock, after full-scale steps
     - at least 0.1
     - 0.1836
     - ns
     - ff_cold
     - 0.1836
     - 0.2369
     - met on the schematic
   * - Latest DEC change after the logic's clock, on the ramp
     - at most 1
     - 0.8133
     - ns
     - ss_cold
     - 0.4625
     - 0.8133
     - met on the schematic
