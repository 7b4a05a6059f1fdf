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
