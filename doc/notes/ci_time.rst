Whole-converter benches inside the CI time
==========================================

Each whole-converter run takes one core for its whole length, so no CI run can end before its longest bench does. We hold every such run near 25 minutes of one core. The three whole-converter benches now take their input from the bench's own logic: the deck's single Icarus simulation runs albrix_cosim together with a small piece of test equipment (benches/stimulus_player.sv, benches/residual_search.sv), which drives a 12-bit bench DAC of 0.25 mV steps through the usual 200 ohm per side and raises ``finished`` when the record is complete. Every record starts at CAL_DONE, and the deck stops on ``finished``, so no bench waits for a search that ended early. The ramp formerly began at a fixed 140 ns, and CAL_DONE rises at 125 ns at tt.

Every whole-converter deck sets ``.option klu``. It worked in every run below, but we made no run without it to measure the gain, so the 7% from the first landing is all we know.

The tables are typed out by benches/stimulus.py into benches/ramp_table.sv, benches/sine_table.sv and benches/residual_window.sv. ``make generated`` checks that they match the script.

Benches
-------

The ramp plays six full-scale steps and then a rising ramp in 2 mV steps, only in a window about each of the fifteen nominal levels (from 5.5 mV below to 5 mV above, and 14 mV outward for the two outer transitions), with one spare point below and above. That is 106 conversions instead of 170 ns of steps and 340 ns of continuous ramp. The points sit within 0.06 mV of the grid at which the former 1 mV/ns ramp was sampled at tt, so levels from the two benches can be compared directly. A transition that falls between two windows gets no level, and the transition_error row then has no figure, so it fails. The bench prints every level (``t1_mv`` to ``t15_mv``) and ``transition_error_mv``.

The agreement bench plays a rising ramp in 1 mV steps, 128 conversions in windows about every transition, and makes the model bench's block runs in a second ngspice beside it. It runs at tt only, where it took 390 ns and 28 minutes (model note, Agreement), so together with the sine run it is one of the two longest whole-converter runs.

The sine bench keeps its 128 samples. It stops once the last code is out, which saves only 10 ns.

The residual bench finds the threshold of comparator 14 after each prior by successive approximation: six test conversions a prior, each after a forcing conversion of that prior, in a 16 mV window about 140 mV at 0.25 mV resolution. That is 24 conversions instead of about 70, at four times the former resolution. It prints ``residual_mv`` and the signed mean of both priors, ``residual_signed_mv``, which the residual_mean row averages over the 40 samples.

The trim bench searches the thresholds of both cells at both priors at 32 codes and with CALEN. It used 7 transients for each code in an 8 mV window above the code below. From code 2 on, it now searches a 1 mV window about a prediction in 3 transients: the code below plus the step of the last code that flipped the same bits, or plus the step below where no code did. CALEN is predicted half a step below code 16. Code 0 is still searched over the whole range in 12 transients and code 1 in the 8 mV window in 6. A search that ends in an edge cell of its window falls back to the 8 mV window and then to the whole range, and says so in its log. The resolution is 0.125 mV (0.078 mV at code 0), against 0.0625 mV before.

Runs
----

All runs below are on the schematic, one ngspice thread each, on a machine shared with other jobs (8 cores, 5 to 10 simulations at a time). CPU time is the ngspice process's own, sampled every 5 s, so it reads up to 5 s short. "Before" is the tree of commit 976cdd4 (main, with the neutralised input pair) and its own benches, "after" is commit 610a011 with the same cells.

=========================  =======================  ==========  =========  ==============
Bench                      Run                      Simulated   Wall       CPU
=========================  =======================  ==========  =========  ==============
ramp, tt                   before (976cdd4)         500 ns      2363 s     37.5 min
ramp, tt                   after (610a011)          346 ns      1451 s     23.2 min
ramp, ff_cold              after (6d02d6f)          346 ns      1529 s     24.7 min
sine, tt                   after (610a011)          390 ns      1939 s     28.3 min
residual, ss_cold, 4       after (610a011)          180 ns      451 s      about 1.9 min a run
trim, tt                   before (976cdd4)         237 runs    1200 s     17.9 min
trim, tt                   after (b5f03b6)          112 runs    513 s      8.3 min
=========================  =======================  ==========  =========  ==============

The commands were::

    signoff sim signoff/albrix.toml ramp --corner tt -j 1 --out build/signoff/b_ramp_tt
    signoff sim signoff/albrix.toml sine --corner tt -j 1 --out build/signoff/b_sine_tt
    signoff sim signoff/albrix.toml residual --corner ss_cold --samples 4 -j 1 --out build/signoff/b_res_ss
    signoff sim signoff/albrix.toml trim --corner tt -j 1 --out build/signoff/b_trim_tt

The residual run used one thread instead of two because our second core was busy with the trim run before. We ran the same ramp and trim commands from a copy of 976cdd4's tree (``git archive``) for the runs before. The trim run before had a few added lines at its end that echo every threshold, which change no figure. The sine bench was not run before, and the CI run of 190a941 gave it 29 minutes for 400 ns. The residual bench was not run before either, and the same CI run gave it 2.9 minutes a run for 262 ns.

Figures
-------

Ramp at tt, before and after (levels from ``python3 benches/ramp_levels.py`` on the two run folders):

====  ========  ==========  ==========
k     nominal   before      after
====  ========  ==========  ==========
1     -140      -138.309    -138.250
2     -120      -120.309    -120.250
3     -100      -98.309     -98.250
4     -80       -78.309     -78.250
5     -60       -58.309     -58.250
6     -40       -40.309     -40.250
7     -20       -18.309     -18.250
8     0         -0.309      -0.250
9     20        19.691      19.750
10    40        39.691      39.750
11    60        57.691      57.750
12    80        79.691      79.750
13    100       97.691      97.750
14    120       119.691     119.750
15    140       139.691     139.750
====  ========  ==========  ==========

Both runs give 16 codes and no reversal, and every level moves by 0.059 mV, the difference of the two sampling grids (the former ramp was sampled at 0.691 mV past the even millivolt, the DAC grid holds 0.75). Each transition lies between the same two inputs in both runs. transition_error_mv is 2.309 before and 2.25 after, dec_early_ns 0.2057 and 0.1815, dec_late_ns 0.6029 and 0.5874. The DEC figures differ because the steps now arrive on the falling clock edge instead of on a continuous ramp.

At ff_cold (same command with ``--corner ff_cold --out build/signoff/b_ramp_ff``, commit 6d02d6f, whose benches are those of 610a011) the ramp gave 16 codes, no reversal, dec_early_ns 0.1747, dec_late_ns 0.4951 and transition_error_mv 4.25, from transition 5 at -64.25 mV. The levels, in order, were -142.25, -122.25, -102.25, -82.25, -64.25, -40.25, -20.25, -0.25, 19.75, 39.75, 63.75, 83.75, 101.75, 121.75 and 141.75 mV. Transition 5 changed between the first two points of its window (-65.25 and -63.25 mV), so a transition a little further out would have fallen in the gap below the window and left the row without a figure, although anything up to 6 mV meets it. The CI run of 190a941 had 12.4 mV at ff_cold, before the neutralised input pair of 976cdd4.

Sine at tt after: ENOB 4.027 bit, power 1.500 mW, CAL_SAT 0.

Residual at ss_cold, four mismatch samples (samples 1 to 4 of the row's seeds):

======  ==========  ===============  ===============  ============  ===================
Sample  trim code   prior 0 (mV)     prior 1 (mV)     residual_mv   residual_signed_mv
======  ==========  ===============  ===============  ============  ===================
1       23          140.875          140.375          0.875         0.625
2       24          140.625          140.125          0.625         0.375
3       24          140.875          140.375          0.875         0.625
4       24          139.125          138.375          1.625         -1.250
======  ==========  ===============  ===============  ============  ===================

The mean of the signed residual over these four is 0.094 mV. The same four samples at ss_hot (same command with ``--corner ss_hot --out build/signoff/b_res_sh``, 368 s for the four) gave:

======  ==========  ===============  ===============  ============  ===================
Sample  trim code   prior 0 (mV)     prior 1 (mV)     residual_mv   residual_signed_mv
======  ==========  ===============  ===============  ============  ===================
1       13          141.125          140.625          1.125         0.875
2       14          139.625          139.375          0.625         -0.500
3       15          143.125          142.625          3.125         2.875
4       14          138.625          138.125          1.875         -1.625
======  ==========  ===============  ===============  ============  ===================

The mean there is 0.406 mV. The residual_mean row takes 40 samples at each of the two corners, which were not run here, and with a spread of about 2 mV a sample at ss_hot its mean over 40 is known only to about 0.3 mV.

Trim at tt, before and after:

=================  =========  =========
Figure             before     after
=================  =========  =========
step_min_mv        4.2812     4.25
step_max_mv        4.7812     4.8125
range_down_mv      69.375     69.312
range_up_mv        65.094     65.188
calen_share_min    0.5234     0.5145
calen_share_max    0.5297     0.5423
=================  =========  =========

No search left its predicted window. Each of the 132 thresholds lies within 0.063 mV of the run before, the CALEN thresholds within 0.039 mV, so each figure moves by less than the new resolution. The CALEN share is a ratio over one step of about 4.4 mV, which is why it moves by up to 0.013. A run is 111 search transients and one for VBN, against 236 and one before.

Block benches and the drawn cell
--------------------------------

The decision bench (benches/cmp_edge.sp, shared with the drawn cell's configuration) and the kickback bench (benches/cmp_kick.sp) have a deck each. Both drive CLK from clock_buffer and first run the logic's trim search, five transients. The decision bench then finds the threshold and decides 2 mV either side of it at code 16 and at each searched code, up to three codes of 14 transients, which took 5 min 55 s at ss_cold alone on the machine (``signoff sim signoff/cmp_t140.toml decision --corner ss_cold`` on a8e7290), against 1 min 45 s for the former deck at code 16 on the ideal clock. ``make signoff`` also starts the drawn cell's configuration on two cores beside the converter's, whose planted fault runs one sine simulation on one core for about nine minutes at the end. A first try listed tail_bias as an undrawn cell of the drawn cell's configuration. signoff then judged its decision row as a schematic result with an item for the missing layout, which the pending row did not cover, and the clean-clone CI run of cb45594 ended that configuration with SIGNOFF FAIL, so the run was stopped. tail_bias now comes in through the configuration's [spice] include, as the deck's own include did before. The clean-clone CI run of 5a4582e (``bash .ci/run`` with an empty HOME) took 78 minutes and 544 CPU minutes. The converter's spec group took 4236 s, with the 80 residual runs at 270 CPU minutes, the four ramps at 122, the model bench at about 11 minutes a corner and the flow bench once. Its planted fault took 440 s, and the drawn cell's configuration ran beside it and was done by then. The decision and kickback runs took 81 to 96 s each, against 128 to 149 s in the run of f43939d.

Open
----

The sine run needs 390 ns (28 minutes of one core) for its 128 samples after a 125 ns start-up, so it stays above 25 minutes. Only a shorter search start would bring it down, and N_SETTLE can fall only with a faster ladder. The trim bench on the extracted cmp_t140, at about 16 s a transient, comes to 112 times 16 s, about 30 minutes a corner, against about an hour before. Going to 0.25 mV in the predicted windows would take it to about 80 transients (21 minutes), but the smallest step at ss_cold had 0.16 mV of margin in the CI run of 190a941, so we kept 0.125 mV. Note that a step is the difference of two thresholds, each within half the resolution, so the step figure can be off by 0.125 mV (0.0625 mV with the former bench). Main's 0.25 um trim unit (7f6a0d0), merged after these runs, leaves the smallest step at 3.03 mV at ss_cold, less than either error, so trim_step_min at ss_cold can read either side of 3 mV on either bench. The trim runs here predate that unit. The residual_mean row has had 4 of its 40 samples at each corner, and the transition_error row has not been run at ss_cold and ss_hot. Since every level up to 6 mV out should be measured, the inner windows should grow by 2 mV a side, to 7.5 mV below and 7 mV above each level. That costs 26 conversions (52 ns, about 4 minutes a run) and has not been done or run.

A larger print step does not help. The residual deck with ``tran 100p 400n`` in place of ``tran 20p 400n`` (two samples at ss_cold, ``signoff sim signoff/albrix.toml residual --corner ss_cold --samples 2 -j 2`` on 88e4979, scratch edit) took 214 s a run, as in the CI run of 5a4582e, because the solver's own step control sets the step near every clock edge. Sample 1 ended its search one code higher (13 against 12) and read 4.375 mV instead of 6.625 mV, so that sample's search sits on a decision within the solver's numerical error. Sample 2 gave the CI run's figures exactly. The deck keeps 20 ps.

The clean-clone CI run of 5a7394e took 92 minutes and 625 CPU minutes, 14 minutes more than that of 5a4582e. The agreement bench (28 minutes of one core and about 9 of another at tt), the planted ladder fault (four model runs of about 9 minutes) and the logic bench came in between. The converter's spec group took 4478 s and its three planted faults 1030 s. Summed over their runs, the residual bench took 16136 s of wall time, the ramps 7852 s, the trim runs 4088 s and the sine run 2034 s, on a machine running about eight simulations at a time.

The clean-clone CI run of 9098be3 (``bash .ci/run`` with an empty HOME, 2026-12-26) took 133 minutes and ended SIGNOFF FAIL for the converter; its cmp_t140 configuration passed. The sine run at tt, started first, had not finished after its 40-minute time-out, so the enob, power and calibration rows gave no figure, and the calibration fault could catch nothing. The agreement bench took 41 of its 45 minutes. Both ran beside the eight simulations of the converter's configuration and the two of the drawn cell's, ten on eight cores. Every other run also took longer than in the run of 5a7394e: 304 s a residual run against 202 s, 2552 s a ramp against 1963 s, 1365 s a trim run against 1022 s. The residual and ramp benches and the cells they simulate changed in between only in the 11 uA tail unit (a8e7290), so the machine or its load is the likely cause; that was not measured. The sine and agreement time-outs are now 60 minutes. The spec group took 6541 s and the planted faults 1410 s, so on such a machine a run takes more than the 120 minutes allowed, and the cuts listed above are needed. The clean-clone CI run of 3c2bd37, with the 60-minute time-outs, passed in 129 minutes (7748 s): the sine run took 44 minutes, the spec group 6235 s and the planted faults 1454 s, with albrix SIGNOFF OPEN (every miss pending, its three faults caught) and cmp_t140 SIGNOFF PASS.

Where the run of 3c2bd37 spent its time
---------------------------------------

Read from the run folders' file times in that run. The spec group kept eight or more simulations running from start to end: the four ramps, the sine run, the agreement bench and two model corners first, with the drawn cell's configuration's two beside them, then the trim, decision and kickback runs, and the 80 residual runs from 3151 s to about 6270 s. The flow and logic benches ran at the end, in 164 s. The planted faults then ran side by side for 1454 s: the logic fault in 6 s, the swapped-tap fault's sine run in 679 s, and the ladder fault's model bench, two corners at a time, in 1453 s, with at most three of the eight cores busy after the sine run.

Two changes cut that tail without changing any simulation:

- The model bench runs the decks of a stage side by side: the fine stage's six decks, the mismatch deck and the integration and noise runs, which need only the coarse thresholds, start together. ``signoff sim signoff/albrix.toml model --corner tt -j 1`` on this tree took 276 s of wall time and 648 s of CPU beside six residual trials (below), against 977 s for the same corner in the spec group of the run of 3c2bd37, and printed the same figures and the same ``model:`` lines as that run.
- ``make signoff`` starts the drawn cell's configuration once the converter's planted faults start, which is when signoff makes build/signoff/albrix/faults, or when the converter's run ends, and gives it four cores. Its four decision runs then use cores that the faults leave idle, instead of sharing the spec group's.

The clean-clone CI run of 2e7807e (``bash .ci/run`` with an empty HOME, 2026-12-26), the first with both changes, passed in 109 minutes (6526 s), against 129 minutes for 3c2bd37. The spec group took 5723 s instead of 6235 s: the model corners took 258 to 397 s instead of 654 to 977 s, so the trim runs started at 643 s instead of 1628 s, and the residual runs at 2817 s instead of 3151 s. The planted faults took 754 s instead of 1454 s: the ladder fault's model runs 589 s, the swapped-tap fault's sine run 753 s, and the drawn cell's configuration, started with them, 673 s on four cores beside them. Every figure and every miss was that of the run of 3c2bd37: albrix SIGNOFF OPEN with every miss pending and its three faults caught, cmp_t140 SIGNOFF PASS. The 97 deck runs summed to 41357 s, the 80 residual runs to 20723 s (259 s a run), the ramps to 9621 s and the trim runs to 5460 s.

Solver settings for the residual bench, tried and not taken. Each residual run at ss_cold sample 1 simulates 184 ns, 129 ns of it the start-up search (CAL_DONE at 129 ns); ngspice spent 217 s of 243 s loading the matrix, over 16767 accepted and 5918 rejected time points, so the devices' evaluation sets the time, and two extracted cmp_t140 copies are 440 of the bench's device instances. On that sample, with the deck's ``.option`` lines added to a copy of the run of 3c2bd37 (ngspice alone or beside up to three others):

===========================  ==========  ==============================
Setting                      Wall        Figures
===========================  ==========  ==============================
as the deck (gear, 1e-3)     244 s       as the CI run
method=trap                  192 s       as the CI run
reltol=2e-3                  202 s       as the CI run
trtol=14                     268 s       as the CI run, same time points
abstol=1e-10 vntol=1e-5      261 s       as the CI run
itl4=5, 20 or 40             234 s       as the CI run (four side by side)
===========================  ==========  ==============================

Trapezoidal integration on six more samples (ss_cold 5, 6, 14, 31 and ss_hot 24, 35) moved sample 5 at ss_cold from 5.125 to 5.375 mV and gave a figure for samples 31 at ss_cold and 24 at ss_hot, which had none with gear; the others were unchanged. A solver setting that moves the figure of a sample whose decision sits on the threshold is not a free cut, so the deck keeps gear and 1e-3.

On such a machine the spec group is bound by the run time summed over its one-thread runs, about 52000 s in the run of 3c2bd37, of which the residual runs took 21800 s. A run under 60 minutes needs that sum about halved. The residual row alone asks for 80 runs of the two extracted comparators through the start-up search, about 240 s each when run alone, which is 40 minutes of all eight cores. The start-up search is 129 of the 184 ns of a residual run at ss_cold, and only 26 of its cycles wait for the ladder (N_SETTLE), so even a ladder that needed no wait would take about 28% off a residual run. A cut of the size needed has to make each simulated comparator cheaper: the extracted cmp_t140 has 220 MOS devices against the 82 MOS instances of its schematic, because every drawn finger comes out as a device of its own (64 of the 220 are fingers of the trim varactors). Neither is a change to a bench; both are changes to the design or its layout, and neither was made.

The clean-clone CI run of 82fac4d (``bash .ci/run`` with an empty HOME, 2026-12-26), whose benches and cells are those of 2e7807e, ended green with the same figures and verdicts but took 123 minutes (7377 s): spec group 6438 s, planted faults 872 s. Its 80 residual runs took 24015 s (300 s a run), the ramps 10521 s, the trim runs 5820 s and the sine run 2756 s. The landing run of 82fac4d did not finish within its 7200 s; the part of its output that can be read here ends after the converter's spec group, in the planted faults. The landing run of 1281e8b, with the same benches and cells and without the two cuts above, had passed in 6031 s. The same work thus takes from 109 to 129 minutes here (with the run of c4cebfc below) and from about 100 to more than 120 minutes on the landing machine, and a cut has to be larger than that spread to count.

The clean-clone CI run of c4cebfc (``bash .ci/run`` with an empty HOME, 2026-12-26), whose benches and cells are again those of 2e7807e and which printed the same tables, ended green but took 129 minutes (7741 s): spec group 6747 s, planted faults 932 s, with albrix SIGNOFF OPEN (every miss pending, its three faults caught) and cmp_t140 SIGNOFF PASS. Its 80 residual runs took 24971 s (312 s a run), the ramps 11359 s, the trim runs 6107 s and the sine run 2886 s. Two scratch runs of the residual deck (the 62 ns runs below) ran beside it at the lowest priority and took 218 s of CPU in all, against about 55000 s for the run.

Solver settings, second round
-----------------------------

Every whole-converter deck holds XSPICE A devices (the logic's bridges and d_cosim), and ngspice then sets trtol to 1 for the whole circuit: each run log says ``Reducing trtol to 1 for xspice 'A' devices``. That is why trtol=14 in the first round changed nothing. The control variable ``xtrtol`` keeps another value. ``rusage all`` after the residual deck at ss_cold sample 1 (run alone) gave 278.8 s in all, 250.4 s of it loading the matrix, 10.5 s factoring, 2.6 s solving and 6.4 s in the truncation-error check, over 77214 iterations and 22685 time points, 5918 of them rejected. The devices' evaluation sets the time: about 3.2 ms an iteration for the bench's 593 MOS devices, 440 of them in the two extracted cmp_t140.

The runs below are copies of the residual run folders of the clean-clone CI run of 82fac4d, each run with ``ngspice -b run.sp`` and that run's .spiceinit, six to eight side by side on the 8 cores, timed with ``/usr/bin/time``. Only the one setting named was changed in each copy. The first row gives the CI run's figures, which the unchanged copy of sample 1 repeated, and that copy's time. "none" is the post script's "a decision is between logic levels before the next evaluation". Each figure is the residual in mV, with the thresholds after a 0 and after a 1 where they help.

=============================  ==============  ==============  ==============  ==============  ==============  ==========  ===============
Setting                        ss_cold 1       ss_cold 5       ss_cold 14      ss_cold 31      ss_hot 24       ss_hot 35   Wall, sample 1
=============================  ==============  ==============  ==============  ==============  ==============  ==========  ===============
as the deck                    3.375           5.125           none            none            none            4.125       296 s
``set xtrtol=7``               3.125           none            3.875           4.375           3.125           4.125       188 s
``set xtrtol=3``               3.125                                                                                       223 s
reltol 1e-4 (reference)        3.375           5.125           4.125           4.625           3.375                       562 s
reltol 1e-4, ``xtrtol=7``      3.375           5.125           none                                                        375 s
``maxord=3`` and ``maxord=4``  3.375           5.125           none            none            none                        300 to 306 s
=============================  ==============  ==============  ==============  ==============  ==============  ==========  ===============

The reference, with reltol 1e-4 in place of the deck's 1e-3, gave the deck's figures and thresholds on both samples where the deck gave one, and a figure on all three where the deck gave none, at 1.9 times the deck's time. ``xtrtol=7`` took 36% off a run, but it put the threshold after a 1 0.25 mV higher than the reference on samples 1, 14, 31 and 24 (136.875 against 136.625 mV on sample 1, 136.125 against 135.875 on sample 14), the prior 0 threshold of sample 14 too, and left sample 5 without a figure. ``xtrtol=3`` gave the same thresholds as 7 on sample 1. A looser truncation-error check thus moves thresholds by the search's own resolution, in one direction, and it was not taken. With reltol 1e-4 as well it agreed with the reference on samples 1 and 5 but was slower than the deck. ``maxord`` changed neither a time point nor a figure: the same 22685 time points and 77214 iterations on sample 1.

One stand-in tail with every device at m=13 (and 260 fF) in place of the thirteen tail_load instances was tried as a cheaper equivalent. It removed 48 MOS devices but added 11% time points (25159 against 22685 on sample 1), and side by side with the deck on the same machine load the two took 304.9 s and 304.8 s. Its figures were the deck's on samples 1, 5 and 35, the reference's on samples 14 and 31, and none on ss_hot 24. In the kickback bench at ff_cold (one tail with m=11 in the fixture) it moved the kickback from 4.0496 to 4.0660 mV. It was not taken.

Where this leaves the CI time: a residual run costs what its devices cost at every time point, and the solver settings that make it cheaper move its thresholds. The time points do not follow the comparators' decisions. The first 62 ns of sample 1 at ss_cold (reset and the 26 cycles of N_SETTLE), run once as the deck and once with the two comparators' clock held low until 62 ns (a second clock_buffer for CLKD, a gated copy of CLK for CLKA; scratch edit of a copy, both at the lowest priority beside a CI run), took 7593 and 7497 time points, 26012 and 23998 iterations, and 112.6 and 105.7 s of CPU. With the comparators idle, what still switches (the clock edges through the buffers and the logic's events) sets the step, so holding the comparators' clock while the ladder settles would save only about 6% of that part of a run.

The following change to the design would cut the sum further. It is an estimate from the run times above, and it was not made or run:

- Fewer devices in the extracted cmp_t140: every drawn finger is a device of its own in signoff's extraction (220 against 82 schematic instances). In a scratch copy of the residual run of ss_cold sample 1, the fingers of cmp_t140 that share all four nets, W and L were merged into one device each with m set to their count and their diffusion areas and perimeters averaged, which leaves 109 devices a copy and 371 in the bench. Side by side with the unchanged copy on an otherwise idle machine it took 209.7 s against 319.2 s (34% less), over about the same time points (22965 against 22685). Its thresholds moved (140.375 and 136.875 mV against 139.625 and 136.625 mV), most likely because a merged device draws its mismatch once for all its fingers, so this measures the time and not the figures. The 64 trim varactor fingers are the binary units of the trim and are best left as drawn, which in a layout leaves the 156 other fingers of 70 instances to be drawn as fewer, wider ones, at the cost of a new layout and new decision, kickback and trim figures. Extraction itself is signoff's, and none of the keys that ``signoff help settings`` lists merges parallel devices; a netlist of the project's own in its place (``extracted``) would be a second extraction of the cell, which the project does not write.

A ladder of half the resistance
-------------------------------

The ladder is now 16 kohm (1 kohm segments of w=2.8u, l=10.6u, about 10 uA while LADEN is high), with end switches of twice the width, so its tap pairs settle within 0.05 mV in 26.2 ns at ss_hot instead of 46 ns, and N_SETTLE is 16 instead of 26 (ladder note). Every whole-converter run and every residual run is ten cycles (20 ns) shorter: a residual run at ss_cold sample 1 ends at 164 ns instead of 184 ns.

Side by side on this machine (2026-12-27, with the flow and logic benches running beside them), the residual deck of ss_cold sample 1 took 418 s of CPU with the new ladder and N_SETTLE 16 and 465 s with the 32 kohm ladder and N_SETTLE 26 (the same run folder with the ladder's lines and the logic put back), 10% less, over 14996 against 16767 printed time points. The same deck had taken 296 s in the runs of the second round above, so this machine ran about 1.5 times slower that day. ``signoff sim signoff/albrix.toml residual --corner ss_cold -j 8`` on the new ladder took 35 minutes for its 40 runs, 399 s of CPU a run.

The residual figures at ss_cold moved with it. In that run 37 of the 40 samples gave a figure (samples 3, 24 and 29 gave none, for the reason given above), the worst residual was 4.625 mV with no sample above 5 mV, and the signed mean was -0.46 mV, against 38 samples, 5.125 mV (two above 5 mV) and -1.32 mV with the 32 kohm ladder in the clean-clone CI run of 1281e8b. At ss_hot (the same command, 2026-12-27) 39 of the 40 samples gave a figure (sample 27 none), the worst 4.625 mV and the signed mean +0.69 mV, against 39 samples, 4.125 mV and -0.23 mV in that CI run. This is most likely because the stiffer taps give way less under the comparators' kick while the search decides, which sets the trim closer to the differential that the 200 ohm input gives in conversion.

The clean-clone CI run of abcda91 (``bash .ci/run`` with an empty HOME, started 2026-12-27 at 03:01) was stopped after 74 minutes. All four ramps, the sine run and the agreement bench, started together at 03:02, were ended by their 60-minute time-outs at 04:02 with no figure, on a machine that ran the same residual deck about 1.5 times slower than on the day before (above). Their time-outs are now 120 minutes, so that a slow machine shows in the CI time rather than as missing figures. In the same run the model bench at ff_cold printed no figure (ladder note, Failures met). The run gave the same trim figures at ss_cold and tt as the runs before, and the model's figures at tt, ss_cold and ss_hot. It was stopped by hand at 04:15, because with the ramps lost it could no longer judge the converter and a new run would not have ended within the session.

After that run the ramps at the four corners, the sine run and the agreement bench of the same tree ran side by side with ``signoff sim`` (seven ngspice processes, with up to fourteen more from the model bench's runs beside them for about 20 minutes). The ramps took 3728 to 4538 s of wall time (62 to 76 minutes), the sine run 4256 s and the agreement bench about 67 minutes, so with the former 60-minute time-outs they would have failed on that machine again. Their figures are in the README, below the results table.

Fewer drawn fingers, and inverters on the trim pins
---------------------------------------------------

Two changes take devices out of every deck that holds the converter or its outer pair. Before the CI run below, the kickback and decision benches and two residual samples were run on them (layout note, Fewer fingers), and no figure moved beyond what the new mismatch draws explain; the CI run then had more residual samples without a figure (below). The trim bit drivers of cmp_t140 are drawn in one finger a device (two for bit 4) instead of 0.4 um and 0.8 um fingers, which takes the extracted cell from 220 to 180 devices (layout note, Fewer fingers). Each trim pin of the logic is driven by sg13g2_inv_1 instead of sg13g2_buf_1: the pins are static once the search is done, and the inverter is the buffer's output stage alone (the same 0.74 um NMOS and 1.12 um PMOS), behind a bridge that gives the inverse level (``logic_out_inverted`` in benches/adc_sources.spice). The residual deck then holds 493 MOS devices instead of 593, and the whole converter about 1655 instead of 1885 (counted from the run folders' netlists).

The residual deck of ss_cold sample 2 was copied from ``signoff sim signoff/albrix.toml residual --corner ss_cold --samples 2`` and run with ``ngspice -b`` twice side by side, once as it is now and once with the cell of 51e3557 and the buffers on the trim pins (2026-12-27, beside one to three other simulations):

==========================================  ==========  ==============
Deck                                        CPU         Printed points
==========================================  ==========  ==============
cell of 51e3557, sg13g2_buf_1 on the trims  304.7 s     15089
180-device cell, sg13g2_inv_1 on the trims  252.2 s     15093
==========================================  ==========  ==============

That is 17% less, with as many time points. Two earlier pairs of the same kind, with the first cuts of the layout note's table (168 and 176 devices), gave 19% less each. The figures differ, because ngspice draws the mismatch of every device in turn, so a netlist with other devices gives each sample another draw: this sample read 2.125 mV with the cell of 51e3557 and gave no figure with the new one. In the same runs sample 2 gave the same thresholds (141.375 and 137.875 mV) with sg13g2_buf_1 and with sg13g2_inv_1 on the trim pins, on the 168-device cell, so the drivers themselves move nothing there.

The clean-clone CI run of d1bf868 (``bash .ci/run`` with an empty HOME, 2026-12-27, started at 09:56), the first whole run with the 16 kohm ladder, the trim drivers in fewer fingers and the inverters on the trim pins, ended green in 131 minutes (7878 s): spec group 6820 s and planted faults 967 s, with albrix SIGNOFF OPEN (every miss pending, its three faults caught) and cmp_t140 SIGNOFF PASS. Its deck runs summed to 48661 s of wall time: the 80 residual runs 23330 s (292 s a run), the ramps 11580 s, the trim runs 6839 s, the sine run 2960 s, the decision runs 2520 s and the kickback runs 1432 s; the agreement and model benches are commands and are not in that sum. Against the run of c4cebfc (312 s a residual run, 2840 s a ramp, 1527 s a trim run, 2886 s for the sine run) every bench took about as long or longer, although each now holds fewer devices and the side-by-side pairs above took 17% and 10% off a residual run. Taken together, this machine ran about 1.25 times slower that day than in the run of c4cebfc; that is an estimate from these times, as the machine's own speed was not measured apart. Run alone after the CI run, the residual deck of ss_cold sample 1 with the cell of 51e3557 and the 16 kohm ladder took 307 s of CPU; the same deck with the 32 kohm ladder took 296 s in the second round above, and the 16 kohm ladder took 10% off it side by side, so the machine alone ran about 1.15 times slower than then. So the run missed the 120 minutes here, and whether it keeps to them on the landing machine depends on that machine's speed.

Ten of the 40 residual samples at ss_cold and seven at ss_hot gave no figure in that run, against three and one in the ``signoff sim`` runs of the 16 kohm ladder on the cell of 51e3557. In sample 2 at ss_cold, comparator 14 had not decided when CLKA fell, at a test input of 141.5 mV, and DEC stayed near 0.6 V until the next evaluation. Rerun with reltol 1e-4 in place of the deck's 1e-3 (copies of the run folders, ``ngspice -b``), samples 2 and 3 at ss_cold gave 2.625 and 2.875 mV; the record of sample 6 could not be read by the post script, because its times do not increase.
