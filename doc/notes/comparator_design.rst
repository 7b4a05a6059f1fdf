Comparator family: design notes
===============================

The eight comparators (cmp_t000 to cmp_t140) share one core, comparator_core,
and differ only in their input pair and its channel-charge dummy. The core
holds the input mux, a StrongARM with cascode isolation and a biased tail, the
5-bit trim with the CALEN half unit, output buffers and the NAND SR latch.

Topology
--------

The input pair drains (DP, DN) connect to the latch nodes (XP, XN) through
NMOS cascodes whose gates sit on VDD. The tail is a bias device of
``tail`` units (1 um / 0.5 um each, mirrored from tail_bias at 10 uA a unit)
under a clocked switch. Every cell uses 16 units, about 160 uA while the nodes
discharge. CLK low resets OUTP, OUTN, XP, XN, DP and DN to VDD.

The trim varactors are kit NMOS devices with their gates on DP and DN. A unit
(0.36 um / 0.2 um) is inverted while its source and drain are low and depleted
while they are high. Bit b carries 2^b units on each side, driven by the bit
and its inverse from local inverters, so the node loads are the same at every
code. The CALEN half unit (0.18 um / 0.2 um) is switched the same way and
lowers the threshold by half a step.

Each side of the StrongARM output feeds two inverters before the NAND SR
latch. DEC is 1 when P exceeds N by more than the cell's own threshold.

Input pairs
-----------

The narrow device is on the P side. Widths come from the square law at the
tail current and were then checked at tt with the quick testbench. The dummy
is a device with its gate on GP and its source and drain on TAIL.

========  ===========  ===========  ==========
Cell      P width      N width      Dummy
========  ===========  ===========  ==========
cmp_t000  1.8 um       1.8 um       none
cmp_t020  1.7 um       2.0 um       0.18 um
cmp_t040  1.6 um       2.24 um      0.22 um
cmp_t060  1.5 um       2.48 um      0.34 um
cmp_t080  1.4 um       2.76 um      0.44 um
cmp_t100  1.32 um      3.08 um      0.55 um
cmp_t120  1.23 um      3.45 um      0.64 um
cmp_t140  1.15 um      3.85 um      0.75 um
========  ===========  ===========  ==========

All pair devices are 0.2 um long. Only cmp_t000 and cmp_t140 have been run
at every corner so far.

Quick testbench results
-----------------------

These are schematic figures from benches/cmp_quick.sp, one run a corner with
no mismatch and one tail on a lightly loaded VBN. Thresholds are the mean of
the two priors. The average step is the code 0 to code 31 span over 31.

=============================  ======  =======  ======  =======
cmp_t140                       tt      ss_cold  ss_hot  ff_cold
=============================  ======  =======  ======  =======
Threshold, codes 15/16 (mV)    140.1   115.9    144.6   138.8
Step, code 15 to 16 (mV)       3.78    3.21     3.69    3.60
Average step (mV)              4.19    2.96     3.81    4.60
Range down (mV)                68.0    48.7     62.2    74.1
Range up (mV)                  61.9    43.1     56.0    68.5
CALEN shift / step             0.58    0.48     0.52    0.67
Prior spread at code 16 (mV)   0.44    1.67     1.32    0.18
Decision time, 2 mV (ns)       0.65    0.87     0.82    0.55
Kickback (mV)                  3.19    2.86     3.01    5.17
Energy a conversion (fJ)       130     112      114     162
=============================  ======  =======  ======  =======

cmp_t000 at the same corners has an average step of 4.45, 3.23, 4.10 and
4.81 mV, which is 4% to 9% above cmp_t140's. The other six sizes were run at
tt only, for codes 15 and 16. Their centres lie 1.4 to 8.8 mV above the nominal
threshold, with steps of 3.8 to 4.0 mV at the centre.

The slow corners miss the decision-time limit (0.8 ns), ss_cold misses the
step and range-up limits, and ff_cold misses the kickback limit (4 mV). These
are open.

Design failures met
-------------------

Threshold followed the previous decision (28 mV, then 71 mV)
    The first cut left DP and DN to recharge through the cascodes. In
    subthreshold they never settled within the 1 ns reset, and the level
    they reached depended on the last decision. Resetting DP and DN with
    their own PMOS removed that part. The rest came from the NAND SR latch
    on OUTP and OUTN: a NAND input loads its node with a full channel or
    with a floating source depending on the other input, so the last
    decision unbalanced the outputs. Two inverters a side now isolate the
    latch. At tt the spread between priors is now below 1 mV.

Step too small with the trim on XP and XN
    Trim units on the latch nodes gave about 3 mV a step at 0.45 um units and
    slowed the decision to 0.77 ns. The same units on the pair drains, which
    set the integration, give about 3.5 mV at 0.3 um and a faster decision,
    so the trim moved to DP and DN.

Tail of 8 units was too slow
    With 80 uA the decision took 0.8 ns at 2 mV overdrive. At 16 units it is
    near 0.6 ns, and the energy a conversion barely changes because the
    switched charge, not the tail current, sets it.

Oversized dummy
    A dummy as wide as the width difference (3 um at cmp_t140) doubled the
    kick at the evaluation edge. At threshold the wide side draws roughly
    sqrt(W_N/W_P) times the narrow side's channel charge, not W_N/W_P times,
    and the kick at the reset edge pulls the other way, so the dummy is set
    by simulation between the two (0.75 um gives about 3.5 mV peak).

Priors split by 20 mV at the slow corners
    The first version of the quick testbench read DEC just before the test
    conversion reset. At ss_cold and ss_hot a decision near threshold was not
    through the buffers and the SR latch by then, so the reading still showed
    the prior, and the two priors came out 20 mV apart. DEC is now read just
    before the next rising clock edge, where the logic samples it, and the
    spread is below 2 mV at every corner run so far.

Testbench pitfalls
    Vectors created in an ngspice control loop after a transient live in
    that transient's plot and vanish with ``destroy all``. The quick
    testbench creates them in the constant plot before the first run. To
    rerun a generated deck by hand, ngspice needs the kit's ``.spiceinit``
    (OSDI models) in the working folder and ``PDK=ihp-sg13g2``.
