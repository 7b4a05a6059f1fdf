Whole-converter benches
=======================

These are the faults we met while putting the blocks together in the whole-converter benches, with the fix for each.

Supply cut by a node named like a parameter
-------------------------------------------

The first sine run at tt drew only the 10 uA bias from VDD, and CLKD never rose above 0.33 V. The listing showed the converter's supply node inside ``albrix_system`` as ``xsys.{vdd}``. ngspice had replaced the node ``VDD`` by the parameter ``vdd`` on the instance line of ``albrix_adc``, which carries about a hundred nodes. A small deck reproduced it with a hundred ports and not with a few. The fix is to name no node after a parameter: the harness uses ``AVDD`` and ``DVDD``, and the benches use ``avdd`` and ``dvdd``.

Calibration wait
----------------

The ladder's own bench measured 110 ns at the slow corners for every tap to come within 0.1 mV after it is switched on from discharged taps, which first set ``N_SETTLE`` to 55 cycles. Each tap pair, which is all that a trim sees, is within 0.05 mV after 46 ns, because the slowest mode of the ladder moves both taps of a pair together. ``N_SETTLE`` is therefore 26 cycles, which shortens every whole-converter run by about 60 ns. The residual bench, which calibrates the outermost pair on the real ladder at the slow corners, is the check on that choice.

A planted fault needs a failing figure, not a missing one
---------------------------------------------------------

The planted fault that reverses the calibration taps of comparators 0 to 6 did what it should in the circuit: CAL_SAT rose and the sine bench printed no ENOB. The sign-off tool counted that as an error of the enob row, not as a catch, because a fault must turn a passing figure into a failing one. The sine post script now prints ``cal_sat`` (0 or 1) whenever its record can be read, and ENOB and power only when CAL_SAT stayed low. The fault is aimed at the calibration row on that figure.
