Comparator family: design notes
===============================

The eight comparators (cmp_t000 to cmp_t140) share one core, comparator_core,
and differ only in their input pair and the devices that balance its charge.
The core holds the input mux, a StrongARM with cascode isolation and a biased
tail, the 5-bit trim with the CALEN half unit, output buffers and a set-reset
latch with a weak keeper.

Topology
--------

The input pair drains (DP, DN) connect to the latch nodes (XP, XN) through
NMOS cascodes whose gates sit on VDD. The tail is a bias device of ``tail``
units (1 um / 0.5 um each, mirrored from tail_bias at about 11 uA a unit) under a
clocked switch. Every cell uses 32 units, about 350 uA while the nodes
discharge, and an 8 um switch so that the bias device keeps its headroom at
ss_cold. CLK low resets OUTP, OUTN, XP, XN, DP and DN to VDD.

Most of the decision time is spent discharging DP and DN. The trim bank sits
on these nodes, and they fall all the way to ground while the latch
regenerates, so the time goes roughly as the DP capacitance over the tail
current. That is why the tail is large and the trim bank is kept small.

Output stage
------------

OUTP and OUTN each drive one small inverter (0.4u/0.3u), which keeps the
latch state off the StrongARM outputs, and a second one (0.3u/0.5u). DEC is
pulled down by an NMOS on OPB, two stages after OUTP falls, and pulled up by a
PMOS on ONA, three stages after OUTN falls; DECB mirrors this with the same
devices, so both inverter chains see the same load. A pair of cross-coupled
inverters at 0.3u/0.5u, about eight times weaker than the drivers, holds the
state while CLK is low. At ss_cold and 2 mV overdrive DEC now follows the
output split by 0.14 ns (falling) and 0.16 ns (rising), against 0.27 and 0.21 ns
with the NAND latch (decision bench's records, read with a scratch script).

Trim
----

The trim varactors are kit NMOS devices with their gates on DP and DN. A unit
(0.3 um / 0.25 um) is inverted while its source and drain are low and depleted
while they are high. Bit b carries 2^b units on each side, driven by the bit
and its inverse from local inverters, so the node loads are the same at every
code. The CALEN half unit (0.15 um / 0.25 um) is switched the same way and
lowers the threshold by half a step.

The unit is long for its area on purpose. Its overlap capacitance does not
switch, so a short unit gives little step for the capacitance it adds. The
table shows the cmp_t140 step at ss_cold for three unit shapes with a 32-unit
tail, from a scratch version of the quick testbench. The first two rows still
had larger balance devices on GP (see Input pairs), which add about 1 fF to
DP and DN.

==================  ==================  ==================
Unit (w / l)        Average step        Decision time
==================  ==================  ==================
0.60 um / 0.13 um   2.04 mV             0.75 ns
0.40 um / 0.20 um   3.16 mV             0.72 ns
0.30 um / 0.23 um   3.37 mV             0.68 ns
==================  ==================  ==================

The neutralised pair (see Input pairs) added about 2 um of off devices to each
of DP and DN, which took the trim testbench's smallest step at ss_cold from
3.16 to 2.78 mV at l=0.23u. The unit is now 0.25 um long, which brought it to
3.03 mV at ss_cold with 5.91 mV as the largest at ff_cold
(``signoff sim signoff/albrix.toml trim --corner ss_cold,ff_cold``).

Each bit's inverters are sized in proportion to its units (0.2 um of NMOS and
0.4 um of PMOS a unit). While DP and DN fall, the inverted units return their
channel charge through these drivers, and a driver that is weak for its bank
lets its source and drain bounce, which takes weight from that bit.

The step is smallest at ss_cold and largest at ff_cold, a ratio of about 1.6 between the averages and 1.95 between the extremes.
At ss_cold the pair drains end the integration close to the varactor
threshold, so the inverted units lose part of their inversion, and the pair
runs closer to weak inversion at the cold corners. The unit is placed so that
both ends stay inside 3 to 6 mV, which leaves the ss_cold step just above
3.0 mV and the ff_cold step just under 5.9 mV at its worst codes.

Spread of the step over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim testbench's step runs from its smallest at ss_cold to its largest at
ff_cold, 3.16 to 5.84 mV before the neutralised pair, which leaves only a
common factor of 0.95 to 1.03 for the extra DP and DN wiring of a drawn cell.
We tried three changes to cut the spread. The figures are the cmp_t140 step
averaged over 31 codes at ss_cold and ff_cold, from a scratch copy of the quick
testbench that is not part of the project, with the neutralised pair.

==============================================  =======  =======  =====
Change                                          ss_cold  ff_cold  Ratio
==============================================  =======  =======  =====
None (old balance devices)                      3.37     5.54     1.65
None (neutralised pair)                         3.10     5.14     1.66
Cascodes XMKP and XMKN 0.3 um long              3.03     4.82     1.59
Units 0.15 um by 0.46 um for each 0.3 um unit   4.24     6.80     1.61
Both                                            4.09     6.36     1.56
Both, with 5 fF more on DP and DN               3.60     5.76     1.60
Both, with 8 fF more on DP and DN               3.27     5.39     1.65
==============================================  =======  =======  =====

Both changes together slowed the decision at ss_cold from 0.74 to 0.77 ns
(with 5 fF more on DP and DN), and none of the three brings the ratio of the
trim testbench's extremes, about 1.12 times the ratio of the averages, under 1.6.
The step goes as the pair's effective overdrive times the varactors' switched
fraction, and both fall together from fast and hot to slow and cold. The row
stays open in signoff/pending.

Input pairs
-----------

The narrow device is on the P side. The widths of every cell add up to 5 um,
so DP and DN carry the same fixed load in every cell and the trim sensitivity
is the same across the family. The ratios come from the square law at the
tail current, scaled to the measured cmp_t140 threshold, and were then
corrected once from a run of all eight cells at tt. The finger count of the
narrow device moves the threshold by several mV at equal width, so a finger
count is never changed without rerunning the centres.

Each gate also sees the other side's drain. XXP is an off NMOS with its gate
on GP and drain and source on DN, half as wide as XMN, so its two overlaps
give GP the same coupling to DN that XMN's drain overlap gives GN. XXN does
the same for GN and DP with half of XMP. Both gates then couple alike to both
drains, and when DP and DN fall or rise together the gate difference does not
move. XLD (gate on VSS, drain and source on DP) is XXP less XXN, so DP and DN
still carry equal loads. XMD (source and drain on TAIL) takes the channel
charge that the wide side draws from its gate at the evaluation edge, and is
left out where it would fall below the 0.15 um minimum width.

========  ========  ========  ========  ========  ========  =

All pair devices are 0.2 um long. The cmp_t140 pair is drawn from 0.625 um fingers, two for XMP and six for XMN, with a dummy finger at each end (see the cmp_t140 layout note), which put its threshold at code 16 up from 142 to 155 mV at tt.

Results
-------

All figures are from the schematic with estimated wire loads, no mismatch.
The tables in this section were taken before the neutralised pair, the
0.25 um trim unit and the 9.3 fF DP and DN estimate, so they describe the
earlier cells. The current figures, with cmp_t140 extracted, are in
doc/results.rst.
Decision time and kickback come from the project's decision testbench
(benches/cmp_edge.sp, cmp_t140 after each prior, fifteen tails on the real
tail_bias), run as ``signoff sim signoff/albrix.toml decision --corner CORNER``.
It prints kickback_mv from the same runs.

=================================  ======  =======  ======  =======
cmp_t140, decision testbench       tt      ss_cold  ss_hot  ff_cold
=================================  ======  =======  ======  =======
Threshold at code 16, prior 0      142.38  114.65   145.51  143.32
Threshold at code 16, prior 1      141.76  113.56   144.49  143.01
Decision time, 2 mV (ns)           0.496   0.666    0.633   0.408
Kickback, worse prior (mV)         2.02    1.92     1.97    2.28
=================================  ======  =======  ======  =======

The trim figures come from the project's trim testbench (benches/trim.sp, all
32 codes and CALEN for cmp_t140 and cmp_t000 after both priors), run as
``signoff sim signoff/albrix.toml trim --corner CORNER``. It was run at
ss_cold and ff_cold only, the two ends of the step range.

=================================  =======  =======
Trim testbench                     ss_cold  ff_cold
=================================  =======  =======
Smallest step (mV)                 3.16     5.16
Largest step (mV)                  3.66     5.84
Range from code 16 down (mV)       54.6     84.1
Range from code 16 up (mV)         48.4     79.0
CALEN shift over local step        0.52     0.52
                                   to 0.54  to 0.53
VBN dip (mV)                       1.24     1.60
=================================  =======  =======

The quick testbench (benches/cmp_quick.sp) runs six copies of each extreme
cell side by side, after one forcing conversion, with ten halvings of a
128 mV window. The figures below came from a development configuration with the same
cells and options as the project's; in the project it runs as ``signoff sim
signoff/albrix.toml comparator --corner CORNER``. Steps and ranges use prior 0, and the prior spread is printed apart.

=================================  ===========  ===========
Quick testbench                    tt           ss_cold
=================================  ===========  ===========
cmp_t140 step 15 to 16 (mV)        4.88         3.25
cmp_t140 average step (mV)         4.97         3.38
cmp_t140 range down / up (mV)      80.9 / 73.3  55.4 / 49.4
cmp_t140 CALEN share               0.51         0.54
cmp_t140 prior spread (mV)         0.5          1.0
cmp_t000 average step (mV)         4.85         3.42
cmp_t000 over cmp_t140 step        0.976        1.012
cmp_t140 decision time (ns)        0.497        0.663
cmp_t140 kickback (mV)             2.02         1.89
cmp_t140 energy a conversion (fJ)  140          122
=================================  ===========  ===========

The centres of the whole family at tt were taken with a scratch deck that is
not part of the project: all eight cells side by side on one tail_bias, code
15 after a forced 0 and code 16 after a forced 1, twelve halvings each. The
centre is the mean of the two.

========  ============  ==========
Cell      Centre (mV)   Error (mV)
========  ============  ==========
cmp_t000  1.25          +1.25
cmp_t020  20.23         +0.23
cmp_t040  40.22         +0.22
cmp_t060  59.38         -0.62
cmp_t080  79.74         -0.26
cmp_t100  99.36         -0.64
cmp_t120  120.70        +0.70
cmp_t140  139.72        -0.28
========  ============  ==========

The trim sensitivity of the six intermediate cells has not been measured yet.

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

DEC came too late after CLKD at the slow corners
    The NAND latch after two inverters a side took four stages to pull DEC
    down after OUTP fell, 0.27 ns at ss_cold. Driving DEC and DECB straight
    from the inverter outputs, with a keeper, leaves two stages for the fall
    and three for the rise. See dec_timing.rst for the clock side.

Step too small with the trim on XP and XN
    Trim units on the latch nodes gave about 3 mV a step at 0.45 um units and
    slowed the decision to 0.77 ns. The same units on the pair drains, which
    set the integration, give about 3.5 mV at 0.3 um and a faster decision,
    so the trim moved to DP and DN.

Tail of 8 units was too slow
    With 80 uA the decision took 0.8 ns at 2 mV overdrive. At 16 units it was
    near 0.6 ns at tt, and the energy a conversion barely changes because the
    switched charge, not the tail current, sets it.

Decision time of 0.87 ns at ss_cold with a 16-unit tail
    The waveforms showed DP and DN still falling while the latch regenerated,
    so the whole stack discharged together through the tail. At ss_cold the
    3 um tail switch also pushed the bias device into triode. The tail went
    to 32 units with an 8 um switch, and the trim unit became longer and
    smaller (see Trim), which brought ss_cold to about 0.68 ns.

MSB short by up to 4% at ff_cold
    With equal trim drivers for bits 3 and 4, the code 15 to 16 step at
    ff_cold fell to 1.7 mV against a 4.9 mV average (24-unit tail). The
    sixteen-unit banks returned their channel charge through drivers only
    twice the size of the one-unit bank. Drivers proportional to the units
    brought the step to the average.

Kickback of 5.2 mV at ff_cold at the reset edge
    DP and DN rise together at reset, and the unequal gate-drain overlap of
    the pair turns that common-mode swing into a differential kick. XMGP and
    XMGN added the missing overlap to GP (they have since given way to XXP
    and XXN, see the next entry), and the dummy on TAIL went from 0.75 um to
    about 0.3 um because it was pulling the same way.

Outer transitions pushed outward on the shared input (V2)
    On the whole-converter ramp the outer transitions sat about 10 mV out at
    tt and 12 mV at ff_cold. The shared-input bench (benches/shared_kick.sp)
    finds cmp_t140's threshold on the 200 ohm input with the other fourteen
    comparators deciding beside it and again with them held in reset. With
    XMGP and XMGN the difference was 7.27 mV at tt and 9.90 mV at ff_cold
    (``signoff sim signoff/albrix.toml shared_kick --corner tt,ff_cold`` on
    6ea7208 with the bench added). XMGP and XMGN put both extra overlaps on
    GP, so GP and GN still coupled differently to DP and to DN. At evaluation
    the other comparators' drains fall at once, the whole input moves in
    common mode, and cmp_t140 turned that into a differential kick of its own
    gates. The cross-coupled XXP and XXN give each gate the same coupling to
    both drains. The difference is now 0.53 mV at tt and 1.88 mV at ff_cold
    (same command on 976cdd4). The rest of the outward push, about 3 mV at tt,
    is the calibration offset of V1 (residual bench).

Overlap balance on DP alone moved the threshold by 17 mV
    A first balance device had its source and drain on DP only. It loaded DP
    like a trim imbalance of several units. Splitting it over DP and DN
    fixed that.

cmp_t000 step 16% above cmp_t140 after the core changes
    With less fixed capacitance on DP and DN, the equal-width cell's step
    rose further above cmp_t140's. Giving every cell a pair that adds up to
    5 um fixed that, and brought the intermediate centres within a few mV of
    nominal after one correction.

A larger tail raised every built-in threshold
    Doubling the tail current raised the pair overdrive, and cmp_t140's
    centre at tt went from 140 to about 162 mV. The pair ratios were
    recomputed for the new current, see Input pairs.

Priors split by 20 mV at the slow corners
    The first version of the quick testbench read DEC just before the test
    conversion reset. At ss_cold and ss_hot a decision near threshold was not
    through the buffers and the SR latch by then, so the reading still showed
    the prior, and the two priors came out 20 mV apart. DEC is now read just
    before the next rising clock edge, where the logic samples it.

Trim step outside 3 to 6 mV at the crossings (open)
    On the neutralised pairs the trim bench gave a smallest step of 2.84 mV
    at ss_cold_bcs and 2.78 mV at ss_cold, and a largest of 6.09 mV at
    ff_hot_low. The neutralising devices added capacitance to DP and DN,
    which took about 10% off the slow-corner step, and heat with the low
    supply raises the fast-corner step by about 0.75 mV over ff_cold. The
    step now spreads by 2.19 over corners and crossings, more than the 2.0
    that the window allows, so only a smaller spread can fix it. See the
    Crossings document, section Misses.

Decision time of 0.94 ns at ss_cold on the drawn cell (met by the fourth attempt)
    The extracted cmp_t140 decides in 0.937 ns at ss_cold against the 0.8 ns
    row (``signoff sim signoff/cmp_t140.toml decision --corner ss_cold -j 1``
    on 1d226dc). Saving the internal nodes of that deck shows where the time
    goes at 2 mV above the threshold. DP and DN reach 0.6 V 0.26 ns after the
    edge, XP and XN fall in the next 0.15 ns, and the outputs then sit near
    0.7 V, where both latch devices are weak at 1.14 V and -20 C, for most
    of the remaining 0.4 ns. The integration also changes sign on the way.
    DP falls first and DN overtakes it after about 0.5 ns, because the pair
    starts from the TAIL voltage left by the reset, where the narrow device
    with the higher gate dominates in subthreshold.

    TAIL floats while CLK is low and the pair charges it to the higher gate
    less a threshold, so it keeps the level of the last input. On the ss_cold
    deck of 4ec0080 (below), after the decision bench's 0.2 V forcing
    conversions, it stood at 0.451 V after a 0 and 0.511 V after a 1 at the
    test edge. A second slow node is the gate itself. The input mux is not
    near 200 ohm, as the core's comment used to say. A DC operating point of
    its two devices gives 1.2 kohm at 0.87 V and 2.7 kohm at 0.73 V at ss and
    -20 C (0.9 and 1.6 kohm at tt), and on the same deck GN took 0.45 ns to
    come within 1 mV of its input after the forcing step.

    Three attempts were drawn or simulated, each on the extracted cell at
    ss_cold with the decision bench:

    ====================================================  ========  ========  ============
    Attempt                                               ss_cold   ss_hot    Prior spread
    ====================================================  ========  ========  ============
    1d226dc as drawn, reset devices of DP and DN 0.5 um   0.937 ns  0.812 ns  6.5 mV
    DP and DN reset 1 um, drawn (4668d12)                 0.994 ns  0.839 ns  3.0 mV
    DP and DN reset 1.5 um, drawn (877eee3)               no split  0.872 ns
    Reset 1 um, latch NMOS 2 um, PMOS 1.5 um, tail of 56  0.903 ns  0.763 ns  2.5 mV
    units, drawn (4ec0080)
    4ec0080 with TAIL reset to VSS from an inverted CLK   0.786 ns            3.4 mV
    4ec0080 with TAIL reset to VDD by a PMOS              0.944 ns            2.2 mV
    ====================================================  ========  ========  ============

    The drawn rows come from ``signoff sim signoff/cmp_t140.toml decision
    --corner ss_cold,ss_hot,tt,ff_cold -j 4`` on each commit. The last two
    rows added the devices to the extracted netlist of the deck that signoff
    wrote for 4ec0080 at ss_cold and ran it by hand with ngspice. A wider
    reset recharges DP and DN fully and cuts the prior spread, but its drain
    and its coupling to CLK slow the discharge. Widening the latch and the
    tail helped much less once drawn than the same widths did as edits of
    the extracted netlist (0.77 ns), since the drawn drains and wiring added
    about 1 fF to OUTP and OUTN and 0.7 fF to XP and XN. The 56-unit tail
    also raised the built-in thresholds at code 16 by 5 to 20 mV (173 mV at
    ss_hot, where the search then ended at codes 4 to 10 over four samples),
    so every pair would need new ratios, and it raised the kickback to
    3.03 mV and took the signed residual mean at ss_cold to -2.3 mV over four
    samples. Holding TAIL at VSS during reset gave the fastest decision, but
    the pair then conducts from the reset devices of DP and DN through the
    whole reset phase, which leaves DP and DN 80 to 100 mV low and costs a
    static current in fifteen comparators, so it was dropped. None of these
    went into the product. A fix at the cause needs a TAIL node that is set
    during reset without a static path, or a latch with more gain near
    mid-rail at the slow corner, and either is a change of topology that
    goes through the design review first.

    Before the fourth attempt we put wire loads on the schematic's cmp_t140
    (the comparator_wires instance of the undrawn cells, in a scratch copy
    of 5d68273 with cmp_t140's layout key removed, ``signoff sim
    signoff/albrix.toml decision --corner ss_cold -j 1``). Without wire
    loads it decided in 0.6745 ns, and with the undrawn cells' estimates
    (DP and DN 9.3 fF, the others 1 to 2 fF) in 0.843 ns. Raising OUTP and
    OUTN alone to the extracted 4.2 fF gave 0.974 ns, TAIL alone at 9 fF
    0.851 ns and GP and GN alone at 12 fF 0.8425 ns, so the time goes into
    the wiring of OUTP, OUTN, DP and DN.

    The fourth attempt changed only the drawing, to take wiring off OUTP,
    OUTN, DP and DN (cmp_t140 layout note, Floorplan). The gates on OUTP
    and OUTN now cross channel K as poly lines, each shared by an NMOS in
    the K row and a PMOS in the R row, and they are contacted on two Metal1
    bars in the channel. Both rows have their rail and tie on the far side,
    so the outputs stay in channel K with no track and no Metal4 line. DP
    and DN each have one Metal4 line from the trim crossing to the
    cascodes, the tail switch is drawn in 1 um fingers so the pair row is
    lower, and the trim rows stand 1.5 um apart. No device changed. The
    extracted wiring (``python3 layout/wiring.py`` on the netlist of each
    run) went from 5547c8e to 295fac1 as follows:

    ======  ========  ========
    Net     5547c8e   295fac1
    ======  ========  ========
    OUTP    4.3 fF    2.7 fF
    OUTN    4.2 fF    2.6 fF
    DP      9.0 fF    8.3 fF
    DN      9.9 fF    8.2 fF
    XP, XN  1.7 fF    1.3 fF
    TAIL    9.0 fF    10.3 fF
    ======  ========  ========

    DP and DN now couple by 1.1 fF instead of 1.8 fF. OUTP and OUTN stay
    above the 2 fF aimed at, and most of what is left on DP and DN (about
    4.4 fF) sits in the trim array and its crossing.
    ``signoff run signoff/cmp_t140.toml -j 2`` on 295fac1 gave a decision
    time of 0.5688 ns at tt, 0.7965 ns at ss_cold, 0.7360 ns at ss_hot and
    0.4568 ns at ff_cold, so the row is met at every corner, with 3.5 ps to
    spare at ss_cold. The prior spread is 4.8 mV at ss_cold (thresholds
    134.49 and 129.73 mV) and 5.2 mV at ss_hot, so the incomplete reset of
    DP and DN is still there, only smaller. The steps of the round are in
    the layout note, section Decision time on the extracted cell.

    With less capacitance on DP and DN the trim step rose, as expected. The
    trim bench on 295fac1 (``signoff sim signoff/albrix.toml trim --corner
    ss_cold -j 1 --out build/signoff/l4_trim_ss``, and the same at ff_cold,
    both at once) gave steps of 2.375 to 2.81 mV at ss_cold and 4.19 to
    4.75 mV at ff_cold, and ranges of 40.4 mV down and 36.8 mV up at
    ss_cold and 68.6 and 64.4 mV at ff_cold. The smallest step and both
    ranges still fail at ss_cold, and ff_cold keeps 1.25 mV under the 6 mV
    ceiling. The residual bench at ss_cold with 4 samples (``signoff sim
    signoff/albrix.toml residual --corner ss_cold --samples 4 -j 2 --out
    build/signoff/l4_res``) gave 1.625 and 4.625 mV, and in two samples a
    decision was still between logic levels before the next evaluation, so
    the residual rows have no figure from this run. The converter's own
    decision row gave the same four figures (``signoff sim
    signoff/albrix.toml decision --corner ss_cold,ss_hot,tt,ff_cold -j 2``
    on main after the merge of 295fac1).

Decision time of 0.805 ns at ss_cold on the converter's CLKA (mended)
    The decision bench used to drive CLK from an ideal 50 ps ramp through
    50 ohm and timed code 16 only. In the converter CLK is CLKA from
    clock_buffer, whose last stage drives fifteen CLK pins and 60 fF of
    wire with an edge of about 54 ps (20 to 80 %) at ss_cold, so the tail
    switch is fully on later after the half-supply crossing. The time also
    grows by about 1 ps a trim code above 16. The bench now takes CLK from
    clock_buffer with that load and times code 16 and each code of its own
    trim search (the logic's search on the 140 mV tap difference with CALEN
    high, once after a 0 and once after a 1). On the drawn cell it gave
    0.8002 ns at code 16, 0.8017 ns at code 18 and 0.8047 ns at code 20
    at ss_cold (``signoff sim signoff/cmp_t140.toml decision --corner
    ss_cold`` on a8e7290 with the old tail_bias).

    Variants at code 20 on the same deck, run by hand at ss_cold:

    ===========================================  ==========
    Variant                                      Time (ns)
    ===========================================  ==========
    as built                                     0.8047
    CLK from an ideal ramp through 50 ohm        0.8006
    clock_buffer last stage 1.5 times wider      0.8000
    last two stages 1.4 and 2 times wider        0.8023
    IBIAS 11 uA                                  0.7886
    IBIAS 12 uA                                  0.7788
    ===========================================  ==========

    A faster CLKA edge is worth at most 4 to 5 ps, which leaves no margin at
    the higher codes, while the tail current sets the integration. The
    tail_bias diode is now a tenth narrower than a tail unit, so every tail
    carries about 11 uA a unit. The same command on a8e7290 gives 0.7874 ns
    at ss_cold (codes 18 and 19), 0.7288 ns at ss_hot, 0.5527 ns at tt and
    0.4398 ns at ff_cold, and ``signoff sim benches/crossings.toml decision``
    gives 0.7864 ns at ss_cold_bcs, 0.6721 ns at ss_cold_high, 0.4765 ns at
    ff_hot_low and 0.4394 ns at ff_cold_wcs. The comparator bench at tt
    (``signoff sim signoff/albrix.toml comparator --corner tt``) gives the
    same 197 fJ a conversion as before and a code-16 threshold 2.3 mV
    higher (163.2 mV after a 0), and the larger overdrive raises the trim
    step a little (average 3.92 mV against 3.88 mV). The trim bench on the
    extracted cell (``signoff sim signoff/albrix.toml trim --corner
    ss_cold``, and ss_hot) gives a smallest step of 2.3125 mV at ss_cold
    against 2.375 mV in the CI run of 5a7394e, one step of the bench's
    resolution, ranges of 40.8 and 36.8 mV (40.4 and 36.8 mV before), and
    at ss_hot a smallest step of 3.0625 mV and ranges of 51.8 and 47.4 mV.
    The residual bench at ss_cold over its 40 samples (``signoff sim
    signoff/albrix.toml residual --corner ss_cold --samples 40 -j 4`` on
    a8e7290) gave a figure in 38 samples, against 32 in the CI run of
    5a7394e, a worst residual of 5.125 mV (5.375 mV before, two samples
    above 5 mV against one) and a signed mean of -1.32 mV (-1.23 mV
    before). The model bench at ss_cold puts cmp_t140's calibration offset
    at -1.625 mV against -1.125 mV before, on its 0.25 mV grid, and its DNL
    at 0.338 LSB against 0.228 LSB.

Quick testbench search pinned at ff_hot_low
    The code 31 threshold of cmp_t140 reached 260 mV, above its 248 mV
    window. The window now starts at 140 mV, a whole number of resolutions
    higher, so the other searches land on the same grid.

Kickback above 4 mV at the bottom of the full scale (open)
    The kickback testbench (benches/cmp_kick.sp, extracted cmp_t140 on CLKA)
    gave 4.05 mV at ff_cold, 3.82 mV at tt and 4.69 mV at the ff_hot_low
    crossing at -160 mV, against about 2 mV near the threshold and at
    +160 mV. At the bottom GN is 160 mV above GP. When TAIL falls at the
    evaluation edge, and again when DP, DN and TAIL rise at reset, the
    higher gate's channel takes or returns most of the charge, so the wide
    XMN (with XXN) outweighs XMP, XMD and XXP there. The difference grows
    with the distance from the input at which the two sides balance, which
    sat near +140 mV, so the bottom of the scale is the worst case.

    Near the threshold most of the kick did not come from the pair at all.
    The CLK track in channel E runs beside the GN track, and the extracted
    cell couples CLK to GN by 0.85 fF and to GP by 0.37 fF. Each clock edge
    therefore kicks the gates apart by about 1.6 mV (evaluation) and 2.4 mV
    (reset) at ff_cold, whatever the input. At the bottom of the scale this
    coupling happens to work against the pair's kick.

    Widening XMD from 0.27 um to 0.8 um (two 0.4 um fingers, drawn in
    0864da0) moves the balance point of the evaluation edge toward the
    middle of the full scale. The kickback testbench on the drawn cell,
    before (9f2ebeb) and after (0864da0), with ``signoff sim
    signoff/albrix.toml kickback --corner CORNER`` and ``signoff sim
    benches/crossings.toml kickback --corner ff_hot_low``:

    ==========  ================  ===============  ==========  =========  =============  ============
    Corner      Threshold before  Threshold after  Top before  Top after  Bottom before  Bottom after
    ==========  ================  ===============  ==========  =========  =============  ============
    tt          2.07              2.39             2.16        2.64       3.82           3.00
    ss_cold     2.13              2.42             2.20        2.50       3.22           2.78
    ss_hot      1.67              1.86             1.65        2.07       2.98           2.42
    ff_cold     2.38              2.75             2.34        3.05       4.05           3.04
    ff_hot_low  1.84              2.35             1.86        2.64       4.69           3.41
    ==========  ================  ===============  ==========  =========  =============  ============

    All figures are in mV. Top and bottom are +160 and -160 mV.

    The price is a larger kick near the threshold. Its evaluation-edge part,
    which is what shifts the search on the ladder taps against conversion
    through 200 ohm, went from -1.15 to -2.16 mV at ss_cold and from -0.84
    to -1.81 mV at ss_hot (copy a at 140 mV, codes 18 and 8, scratch decks
    built from the bench's own runs). The clean-clone CI run of a5b5831
    (``bash .ci/run``) showed what that costs the calibration. At ss_cold
    the residual bench gave a figure in 30 of its 40 samples (38 without
    the wider XMD, same tail current, ``signoff sim signoff/albrix.toml
    residual --corner ss_cold --samples 40 -j 4`` on a8e7290), four of them
    above 5 mV (two), and a signed mean of -1.90 mV (-1.32 mV). Over the 28
    samples that gave a figure in both runs the mean moved by -0.55 mV, with
    a standard error of 0.21 mV. At ss_hot the mean went from +0.07 mV in the
    CI run of 5a7394e to -0.73 mV. The residual rows are listed misses
    already, and a kickback fix that takes the calibration further from its
    limits is not one we keep, so the wider XMD was taken out again and the
    kickback row stands unmet at ff_cold with 4.05 mV, its best figure with
    the residual as it was. The decision time of the extracted cell at ss_cold went
    from 0.7874 to 0.7911 ns (``signoff run signoff/cmp_t140.toml -j 2``).
    The trim testbench at ss_cold (``signoff sim signoff/albrix.toml trim
    --corner ss_cold``) gave a smallest step of 2.3125 mV (2.375 mV before)
    and ranges of 40.8 mV down and 36.7 mV up (40.4 and 36.8 mV before), and
    thresholds at code 16 of 136.51 mV after a 0 and 131.85 mV after a 1
    (134.48 and 129.69 mV before). The quick testbench at tt gives a prior
    spread of 1.0 mV and a decision time of 0.557 ns.

    The attempts below were scratch edits of the extracted netlist in the
    kickback testbench's own deck, with the search replaced by a fixed code
    (11 at ff_cold, 10 at tt, 5 at ff_hot_low) and copy a alone. The figure
    is the largest kick over the threshold, top and bottom cases.

    ======================================================  =======  ====  ==========
    Attempt                                                 ff_cold  tt    ff_hot_low
    ======================================================  =======  ====  ==========
    As drawn (9f2ebeb)                                      4.04     3.81
    CLK track in channel E split in two, drawn              5.88     5.08
    NMOS, gate on TAIL, source and drain on GP, 1 um        3.43     2.85
    CLK split, that NMOS 1.3 um, GP capacitor 0.6 um on DN  3.50
    XMD 0.67 um                                             3.29     3.23  3.79
    XMD 0.77 um                                             3.11     3.10  3.58
    XMD 0.87 um                                             3.74     2.96
    ======================================================  =======  ====  ==========

    With the CLK track split, CLK couples to GN by 0.19 fF and to GP by
    0.22 fF. The GP capacitor on DN came with a VSS-gate load of the same
    size on DP, so that DP and DN keep equal loads.

    Splitting the CLK track removes the clock's part near the threshold
    (down to about 1.2 mV at ff_cold) but also the part that offset the
    pair at the bottom, which then reached 5.9 mV, so it was not kept. The
    TAIL-gated device couples GP to TAIL without a channel, so it shifts
    the balance equally at every input and costs less near the threshold
    than XMD does for the same gain at the bottom, but its gate needs TAIL
    in channel E, where there is no TAIL track. A GP capacitor on the drains
    mends the reset edge at the bottom and costs more near the threshold,
    where GP is the higher gate and its channel holds more charge. Every
    channel on either gate adds to how fast the kick grows away from the
    balance point, and none of the variants with devices on GP alone brought
    the threshold, top and bottom cases together much below 3 mV at ff_cold.

    Every variant above moves the evaluation-edge balance at the threshold,
    and with it the calibration, because the search runs at the threshold.
    A fix has to take charge off the bottom case without touching that
    balance, for example a device whose channel forms only when GN is the
    higher gate, or a TAIL node that does not swing so far. Neither has been
    tried.

Testbench pitfalls
    Vectors created in an ngspice control loop after a transient live in
    that transient's plot and vanish with ``destroy all``. The quick
    testbench creates them in the constant plot before the first run. To
    rerun a generated deck by hand, ngspice needs the kit's ``.spiceinit``
    (OSDI models) in the working folder and ``PDK=ihp-sg13g2``.
