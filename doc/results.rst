.. Typed out by doc/results_table.py from the table of a signoff run; do not edit.

From the clean-clone CI run of commit f5aef79 on 2026-12-24 (signoff run signoff/albrix.toml), schematic netlists.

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
     - 54.5
     - mV
     - ss_cold
     - 54.5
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
     - ss_cold sample 3
     - 0.5
     - 4.5
     - met on the schematic
   * - Clock edge to half-supply output split at 2 mV overdrive
     - at most 0.8
     - 0.665
     - ns
     - ss_cold
     - 0.4098
     - 0.665
     - met on the schematic
   * - Differential kickback at the comparator input through 200 ohm
     - at most 4
     - 2.2169
     - mV
     - ff_cold
     - 1.8492
     - 2.2169
     - met on the schematic
   * - Output codes seen on a full-scale ramp after calibration
     - at least 16
     - 
     - 
     - 
     - 
     - 
     - not measured
   * - Code reversals on a rising full-scale ramp after calibration
     - at most 0
     - 
     - 
     - 
     - 
     - 
     - not measured
   * - ENOB, 128 coherent samples of 238.28125 MHz at 500 MS/s
     - at least 3.5
     - 3.8862
     - bit
     - tt
     - 3.8862
     - 3.8862
     - met on the schematic
   * - Supply power at 500 MS/s with the ladder off
     - at most 4
     - 1.3722
     - mW
     - tt
     - 1.3722
     - 1.3722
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
