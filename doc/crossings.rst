Crossings
=========

The four sign-off corners pair slow devices with the low supply and worst-case passives, and fast devices with the high supply and best-case passives. The specification's ranges (1.14 to 1.32 V, -20 to 85 C) allow other pairings, so each block's shortest bench is also run once at four crossings outside those corners. ss_cold at 1.14 V is already a sign-off corner, so the slow and cold crossing takes the high supply. The crossings are defined in benches/crossings.toml, which includes the locked limits, so the trim, decision and kickback rows are judged there as in CI. They are run by hand with ``make crossings`` and never by CI.

============  =======  ======  =====  ========  =================================
Crossing      Devices  Supply  Temp   Passives  Pairing
============  =======  ======  =====  ========  =================================
ss_cold_high  ss       1.32 V  -20 C  wcs       slow and cold at the high supply
ff_hot_low    ff       1.14 V  85 C   bcs       fast and hot at the low supply
ss_cold_bcs   ss       1.14 V  -20 C  bcs       slow devices, best-case passives
ff_cold_wcs   ff       1.32 V  -20 C  wcs       fast devices, worst-case passives
============  =======  ======  =====  ========  =================================

In the kit the passives corner scales the wire loads (cparasitic) by 0.9 (bcs) or 1.1 (wcs) and moves the rppd resistors. Every figure below has no mismatch. The decision and kickback figures simulate cmp_t140 from its extracted layout, and the others are from the schematic netlists with estimated wire loads.

What ran
--------

benches/crossings.toml now simulates cmp_t140 from its layout, as signoff/albrix.toml does. Only the decision and kickback benches have run that way so far, on the cells of a8e7290 (section Comparator). The other tables come from the schematic runs below. ``make crossings CROSSING_JOBS=2`` ran at commit 8ebe26b, which holds the neutralised input pairs of 976cdd4. It ran the ladder, bias, clock, comparator, decision and kickback benches at every crossing, and trim at ss_cold_bcs, ff_hot_low and ff_cold_wcs. Two more runs were made with the make target's own command line (``signoff sim benches/crossings.toml BENCH --corner CROSSING``) at commit d80260b, whose cells, trim bench and decision bench are those of 8ebe26b:

- the comparator bench at ff_hot_low again, because its code 31 search of cmp_t140 had been pinned at the top of its window (see Mended),
- the trim bench at ss_cold_high, which the make target now includes, so trim has run at every crossing.

To tell a crossing's own effect from the design's, the same benches were run at sign-off corners on the same cells, again through benches/crossings.toml at d80260b. These reference runs are marked "ref" in the tables. The comparator bench was also run at ss_cold and ss_cold_bcs on the cells before 976cdd4 (commit 83c4d85, unpacked with ``git archive`` under build/), marked with that commit.

Nothing of the whole converter (ramp, sine, residual) ran at the crossings, because none of them is a block's shortest bench. The DEC window, the codes on the ramp and the residual over mismatch are therefore not measured at any crossing.

Comparator
----------

The trim bench gives the locked trim rows over all 32 codes of cmp_t140 and cmp_t000, after both priors. Missed figures are in bold.

=================================  ===========  ============  ==========  ===========  ===========  =========  =========
Trim bench                         Limit        ss_cold_high  ff_hot_low  ss_cold_bcs  ff_cold_wcs  ss_cold    ff_cold
                                                                                                    ref        ref
=================================  ===========  ============  ==========  ===========  ===========  =========  =========
Smallest step (mV)                 at least 3   3.41          5.41        **2.84**     4.66         **2.78**   4.72
Largest step (mV)                  at most 6    3.78          **6.09**    3.28         5.28         3.28       5.34
Range from code 16 down (mV)       at least 45  55.1          88.2        48.6         75.6         47.8       76.7
Range from code 16 up (mV)         at least 45  51.7          82.8        **44.2**     71.0         **43.5**   72.1
CALEN shift over local step        0.4 to 0.6   0.52-0.53     0.52-0.53   0.52-0.53    0.52-0.53    0.51-0.53  0.52-0.53
cmp_t140 at code 16, prior 0 (mV)               115.8         175.3       114.8        145.0        115.1      144.8
VBN excursion (mV)                 1 (target)   1.07          1.33        0.94         1.23         0.94       1.23
=================================  ===========  ============  ==========  ===========  ===========  =========  =========

The decision and kickback benches now simulate the extracted cmp_t140 on CLKA from clock_buffer, at the codes of their own trim search. The decision bench times 2 mV either side of the threshold after each prior, at code 16 and at each searched code. The kickback bench takes the kick 2 mV either side of the threshold and with the input held at +160 and -160 mV, the ends of the full scale. Both ran as ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` on the cells of a8e7290 (the 11 uA tail unit), the decision bench on a8e7290 itself and the kickback bench on f06790f, whose cells are the same. Missed figures are in bold.

=============================  ===========  ============  ==========  ===========  ===========
Decision and kickback benches  Limit        ss_cold_high  ff_hot_low  ss_cold_bcs  ff_cold_wcs
=============================  ===========  ============  ==========  ===========  ===========
Decision time at 2 mV (ns)     at most 0.8  0.672         0.477       0.786        0.439
Searched codes                              17, 17        5, 5        18, 19       10, 11
Kick near the threshold (mV)   at most 4    3.25          1.84        2.15         2.36
Kick at +160 mV (mV)           at most 4    3.28          1.86        2.22         2.32
Kick at -160 mV (mV)           at most 4    3.40          **4.69**    3.21         **4.05**
=============================  ===========  ============  ==========  ===========  ===========

The kick at the bottom of the full scale misses at ff_hot_low and ff_cold_wcs, as it does at ff_cold (4.05 mV). A wider XMD (0.8 um, commit 0864da0) brought ff_hot_low to 3.41 mV and the other crossings to 3.75 mV or less, but it was taken out because it moved the calibration residual (comparator note, Kickback above 4 mV at the bottom of the full scale).

The quick bench carries no row. It is listed for its figures of both extreme cells, against the plan's targets. The ff_hot_low column is from the rerun at d80260b.

=================================  ============  ============  ==========  ===========  ===========  =======  =======  ===========
Quick bench                        Target        ss_cold_high  ff_hot_low  ss_cold_bcs  ff_cold_wcs  ss_cold  ss_cold  ss_cold_bcs
                                                                                                     ref      83c4d85  83c4d85
=================================  ============  ============  ==========  ===========  ===========  =======  =======  ===========
cmp_t140 step 15 to 16 (mV)        3 to 6        3.63          5.63        3.13         5.00         3.00     3.25     3.50
cmp_t140 average step (mV)         3 to 6        3.65          5.77        3.08         5.04         3.03     3.38     3.44
cmp_t140 range down (mV)           45            58.8          93.6        50.5         81.5         49.5     55.4     56.6
cmp_t140 range up (mV)             45            54.4          85.3        45.0         74.8         44.4     49.4     50.1
cmp_t140 CALEN share               0.4 to 0.6    0.52          0.53        0.52         0.53         0.50     0.54     0.54
cmp_t140 prior spread (mV)                       0.75          0.38        1.13         0.38         1.00     1.00     1.00
cmp_t000 average step (mV)                       3.45          5.52        3.05         4.73         3.00     3.42     3.48
cmp_t000 over cmp_t140 step        0.95 to 1.05  **0.945**     0.956       0.991        **0.938**    0.992    1.012    1.012
cmp_t140 decision time (ns)        0.8           0.622         0.452       0.685        0.437        0.691    0.660    0.656
cmp_t140 kickback (mV)             4             2.56          1.86        1.83         1.63         1.78     1.88     1.94
cmp_t140 energy a conversion (fJ)  120           181           147         131          197          135      128      123
=================================  ============  ============  ==========  ===========  ===========  =======  =======  ===========

Calibration ladder
------------------

The ladder has no row. Its tap error counts against the 0.5 mV ladder term of the residual budget, and the tap pairs must settle within the 16 cycles (32 ns) that the logic waits before its search. The figures are those of the 16 kohm ladder (``signoff sim benches/crossings.toml ladder --corner CORNER``).

===========================  ======  ============  ==========  ===========  ===========
Ladder bench                 Target  ss_cold_high  ff_hot_low  ss_cold_bcs  ff_cold_wcs
===========================  ======  ============  ==========  ===========  ===========
Worst tap pair error (mV)    0.5     0.300         0.292       0.369        0.238
Tap pairs settled (ns)       32      24.0          21.5        21.0         24.6
Every tap settled (ns)               56.8          49.9        47.8         60.4
Centre tap (V)                       0.80002       0.79987     0.80003      0.79993
Reference current, on (uA)           9.10          10.96       11.06        9.13
Reference current, off (nA)          0.70          4.84        0.19         1.60
===========================  ======  ============  ==========  ===========  ===========

Tail bias
---------

The bias bench loads VBN with fifteen comparator tails. The 1 mV excursion is the plan's target and no row.

==================  ============  ==========  ===========  ===========  =====  =======  ======  =======
Bias bench          ss_cold_high  ff_hot_low  ss_cold_bcs  ff_cold_wcs  tt     ss_cold  ss_hot  ff_cold
                                                                        ref    ref      ref     ref
==================  ============  ==========  ===========  ===========  =====  =======  ======  =======
VBN (V)             0.529         0.392       0.529        0.422        0.462  0.529    0.501   0.422
VBN excursion (mV)  1.07          1.34        0.94         1.23         1.16   0.94     1.10    1.23
==================  ============  ==========  ===========  ===========  =====  =======  ======  =======

Clock buffer
------------

The clock bench has no row. CLKD must lag CLKA (a negative skew), because the logic's DEC window depends on it.

==========================  ============  ==========  ===========  ===========
Clock bench                 ss_cold_high  ff_hot_low  ss_cold_bcs  ff_cold_wcs
==========================  ============  ==========  ===========  ===========
CLKA duty cycle (%)         50.17         49.99       50.19        50.04
CLKA rise, 20 to 80 % (ps)  40.5          34.1        46.7         28.9
CLKA fall, 80 to 20 % (ps)  38.3          34.0        44.7         27.9
CLK to CLKA (ns)            0.168         0.155       0.221        0.122
Skew, CLKA minus CLKD (ns)  -0.188        -0.178      -0.260       -0.132
Supply power (mW)           0.590         0.413       0.396        0.612
==========================  ============  ==========  ===========  ===========

Misses
------

Three locked rows are missed at the crossings on the trim step, in the table below, and the kickback row at ff_hot_low and ff_cold_wcs (section Comparator).

=============  ===========  ===========  ===========  ============================
Row            Limit        Figure (mV)  Crossing     Sign-off corners, same cells
=============  ===========  ===========  ===========  ============================
trim_step_min  at least 3   2.84         ss_cold_bcs  2.78 at ss_cold, also missed
trim_range_up  at least 45  44.2         ss_cold_bcs  43.5 at ss_cold, also missed
trim_step_max  at most 6    6.09         ff_hot_low   5.34 at ff_cold, met
=============  ===========  ===========  ===========  ============================

The slow end is not a crossing effect. The neutralised input pairs of 976cdd4 added capacitance to DP and DN. The quick bench at ss_cold gives an average cmp_t140 step of 3.38 mV and a range up of 49.4 mV on the cells before that commit, and 3.03 and 44.4 mV after it. On the cells of 8ebe26b the trim bench misses trim_step_min and trim_range_up at the sign-off corner ss_cold itself (2.78 and 43.5 mV). ss_cold_bcs comes out a little better than ss_cold, because best-case passives make the wire loads lighter. The fix therefore belongs with the sign-off corners.

The fast end is a crossing effect. The largest step is 5.34 mV at ff_cold and 5.28 mV at ff_cold_wcs, so the passives move it little, but heat and the low supply take it to 6.09 mV at ff_hot_low. The untrimmed threshold of cmp_t140 rises with it, from 145 mV at ff_cold to 175 mV at ff_hot_low, so the likely cause is a larger pair overdrive during integration there, which sets both.

Over the four corners and the four crossings the step now runs from 2.78 to 6.09 mV, a ratio of 2.19, while the 3 to 6 mV window allows at most 2.0. No common scaling of the step, by the trim unit or the node capacitance, can bring both ends inside, so neither miss was mended here. The step's spread over corners must shrink, as finding W4 of the design review already asks (1.6 or less, to leave room for extraction), for example with a tail current that holds the pair's overdrive steady over corners. That changes the comparator core and moves every four-corner result, so it is left open. Both cases stay as rows, because benches/crossings.toml includes the locked trim rows and ``make crossings`` fails while they are missed. They are also listed in signoff/pending.

The cells changed after these runs. The trim unit became 0.25 um long (7f6a0d0), which took the sign-off corners back inside the window on the schematic (3.03 mV at ss_cold, 5.91 mV at ff_cold), the undrawn comparators now carry 9.3 fF on DP and DN (934d32b), and cmp_t140 is drawn. The crossings have not been rerun on these cells. The longer unit raises every step by about 9%, so the ff_hot_low step is expected above 6 mV by more than before, and both rows stay listed.

The plan's targets that carry no row are missed at some crossings too:

- The cmp_t000 step is 0.945 of cmp_t140's at ss_cold_high and 0.938 at ff_cold_wcs, outside the 5% match that the cells are sized for (0.992 at ss_cold). The trim rows take both cells, and they held at both crossings.
- VBN moves by up to 1.34 mV at ff_hot_low against the 1 mV target. The sign-off corners already give 0.94 to 1.23 mV on the same cells.
- cmp_t140 takes 131 to 197 fJ a conversion against the 120 fJ planned, most at the high supply. The power row applies at tt only, where the sine bench measures it.

Mended
------

At ff_hot_low the quick bench's search for cmp_t140 at code 31 ended at 247.9 mV, within one resolution of the top of its 120 to 248 mV window, and the bench printed pinned_searches = 1. The threshold there is 260.4 mV. The window now starts at 140 mV. The move is 160 resolutions, so the search grid is unchanged, and in the rerun at ff_hot_low the other eleven searches ended on the same thresholds as before. The quick bench carries no row, and the lowest code 31 threshold of cmp_t140 seen at any corner here is 159.4 mV (ss_cold), well inside the new window.
