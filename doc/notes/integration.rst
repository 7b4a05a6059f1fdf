Whole-converter benches
=======================

These are the faults we met while putting the blocks together in the whole-converter benches, with the fix for each.

Supply cut by a node named like a parameter
-------------------------------------------

The first sine run at tt drew only the 10 uA bias from VDD, and CLKD never rose above 0.33 V. The listing showed the converter's supply node inside ``albrix_system`` as ``xsys.{vdd}``. ngspice had replaced the node ``VDD`` by the parameter ``vdd`` on the instance line of ``albrix_adc``, which carries about a hundred nodes. A small deck reproduced it with a hundred ports and not with a few. The fix is to name no node after a parameter: the harness uses ``AVDD`` and ``DVDD``, and the benches use ``avdd`` and ``dvdd``.

Calibration wait
----------------

The ladder's own bench measures 58 ns at the slow corners for every tap to come within 0.1 mV after it is switched on from discharged taps. Each tap pair, which is all that a trim sees, is within 0.05 mV after 26.2 ns, because the slowest mode of the ladder moves both taps of a pair together. ``N_SETTLE`` is therefore 16 cycles (32 ns). The 32 kohm ladder that came first needed 110 and 46 ns, and the logic waited 26 cycles. Halving the ladder to 16 kohm took ten cycles off the start-up and 20 ns off every whole-converter run. The residual bench, which calibrates the outermost pair on the real ladder at the slow corners, is the check on that choice.

A planted fault needs a failing figure, not a missing one
---------------------------------------------------------

The planted fault that reverses the calibration taps of comparators 0 to 6 did what it should in the circuit: CAL_SAT rose and the sine bench printed no ENOB. The sign-off tool counted that as an error of the enob row, not as a catch, because a fault must turn a passing figure into a failing one. The sine post script now prints ``cal_sat`` (0 or 1) whenever its record can be read, and ENOB and power only when CAL_SAT stayed low. The fault is aimed at the calibration row on that figure.

Open: the outer thresholds sit wider in the whole converter
-----------------------------------------------------------

Not fixed yet, and no row of the specification fails on it; it costs ENOB. On the ramp at tt, comparators 0 and 14 change about 5 mV farther out than the residual bench puts comparator 14 at the same trim code, while the inner comparators sit within 4 mV of their ideal levels. The runs behind this, all at tt on the schematic:

- residual bench, comparator 14 at trim code 16 after its search: 143.5 mV at both priors, in the first cut and after the latch and clock change of the DEC window fix (development runs);
- ramp bench, first cut (a development run of commit c73380b): comparators 0 and 14 at trim code 15 and transitions at -144.3 and +143.7 mV;
- ramp bench after the DEC window fix (development run): the same two comparators ended their search one code higher, at 16, and their transitions moved to -150.3 and +149.7 mV. The sine bench then gave an ENOB of 3.745 instead of the 3.886 of the CI run of f5aef79.

The trim codes were read from a scratch copy of the ramp deck stopped after the search. The last bit of the search for these two comparators sits about 1 mV from its decision, so a small change in timing can turn it. The larger part, about 5 mV either way, is in conversion: the residual bench has two comparators on the shared input, the whole converter fifteen, and near the outer thresholds the other thirteen decide hard while the outer one is still integrating. Their decisions kick the shared input through 200 ohm in one direction in the converter's frame (the swapped cells flip both their frame and their decision). The calibration taps see only the two comparators of each tap pair. This is the likely cause and has not been shown by a run that isolates it. The residual bench therefore understates the outer comparators' error in the whole converter. The model and its agreement bench, which come with a later issue, have to carry this kick.
