Behavioural model
=================

The model in ``model/albrix_model.py`` computes the converter from a handful of numbers per comparator size, taken from block runs at one corner. It runs the logic's own start-up search on all fifteen comparators, then converts a slow ramp and a coherent sine with the trim codes that the search chose. Every threshold is written in the comparator's own frame, where a higher trim code raises it and cells 0 to 6 see the converter's input swapped.

Equations
---------

For comparator i of size s = \|i - 7\|, with trim bits b0 to b4::

    V(code)      = Vb(s, prior) + sum_b w_b(s) (2 bit_b - 1) + kick(s, input)
    V_cal(code)  = V(code) - c(s) - t(s)
    tap(i)       = P(s), the settled pair TAP_Ps - TAP_Ns of the ladder
    V_conv(code) = V_cal(code) + o(s),   o(s) = c(s) + t(s)

c is the CALEN half unit measured on a 200 ohm source. t is what the ladder adds to it: while the comparator integrates on its taps, its own kick and its mirrored partner's move the taps, which a 200 ohm source does not do to the same extent (design review W1). We measure t on the real ladder, so the search in the model lands where the transistor search lands and the conversion threshold follows from the same code.

Each comparator also carries a mismatch offset in its own frame, drawn once with the model's fixed seed from a normal spread of sigma_m, and each decision of the search and of the sine record adds a normal noise term of sigma_n. The ramp that gives the transition levels is noiseless. Where the bench gives no tap pairs, the model falls back to tap(i) = (i - 7) x 20 mV x (1 - g) with the ladder gain error g.

The kick term is the shift that the other fourteen comparators leave on the shared 200 ohm input when they decide. Each one moves the differential input by the same amount with the sign of its decision in the converter's frame, so at comparator i's transition it is ``kick(14) x (i - (14 - i)) / 14`` in the converter's frame, a gain-like term that is zero at the middle comparator.

The search is the one in ``rtl/cal_search.sv``. It starts with 16 decisions at code 16 on the settled taps (the logic's N_SETTLE), from a prior of 0. Then for bit 4 down to 0 it sets the bit and takes six decisions at that code, as the logic does, and keeps the bit on a majority of the second to fourth. The first of the six still sees the previous code in the logic's pipeline, and the last two only set the prior for the next code. Every decision uses the comparator's previous decision as its prior. CAL_SAT is set if a search ends at code 0 or 31. The encoder is the one in ``rtl/thermo_encoder.sv``, a majority of three neighbours followed by the 1-to-0 edge.

Transition levels come from a noiseless rising ramp in 0.02 mV steps, with the rising ramp's priors (0 for cells 7 to 14, 1 for cells 0 to 6, design review R2). DNL is the worst of codes 1 to 14. INL is the worst distance of a level from its nominal (k - 8) x 20 mV, not from a fitted line, because the converter's levels are absolute. ENOB is taken as in the sine bench from 128 coherent samples of 155 mV amplitude, with each comparator's prior taken from its own previous decision. ``enob`` is at bin 63 (246.09 MHz, the coherent tone nearest Nyquist), which the stretch row reads, and ``enob_sine_bench`` is at bin 61 (238.28125 MHz), the tone of the sine bench. At these tones each comparator sees the sine through the input network's pole, and at its own sampling instant.

Parameters
----------

The model bench (``model`` in ``signoff/albrix.toml``, ``model/model_bench.py``) makes the block runs through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so cmp_t140 is the extracted cell and the other sizes are schematics. Each threshold is found by bisection on one comparator copy behind its own 200 ohm sources, with a forcing conversion of 400 mV setting the prior before the test conversion, as in the trim bench. Every tail bias carries fifteen tails, the copies' own and stand-ins.

=================  ===========================================================  =====================================================
Parameter          Meaning                                                      Block run
=================  ===========================================================  =====================================================
Vb(s, 0), Vb(s,1)  threshold between codes 15 and 16, after a 0 and after a 1   code 16 after each prior, less the code's bit sum
w_b(s)             half the threshold step of trim bit b                        codes 17, 18, 20 and 24 against code 16, code 0 for bit 4
c(s)               CALEN shift                                                  code 16 with CALEN against code 16, on 200 ohm
t(s)               tap kick, part of o                                          code 16 with CALEN on a cal_ladder with the mirrored partner on the same taps, against a copy on 200 ohm, both with their own previous decision as the prior
P(s)               tap pair of each size                                        settled TAP_Ps - TAP_Ns of those ladders, with the comparators in reset
g                  ladder gain error (printed only)                             P(7) against 140 mV
sigma_m            mismatch offset spread                                       two copies of each of cmp_t000 to cmp_t120 under the kit's mismatch models (see Mismatch)
sigma_n            decision noise, an estimate                                  .noise of each size at its mid-integration point (see Noise estimate)
kick(14)           shift on the shared input                                    cmp_t140 at code 16 as comparator 14 with the other fourteen on the same input, against it alone
input pole         200 ohm per side into the fifteen inputs and their wires     AC run of that shared input with the comparators in reset, at 250 MHz
sampling instant   per size, against the mean of the eight                      clock edge to the half-supply split of the forcing conversion (400 mV)
=================  ===========================================================  =====================================================

The bench searches code 16 over 64 mV and code 0 over 128 mV in eight halvings (0.25 and 0.5 mV), then every other threshold about its prediction from those two. CALEN, bits 0 to 2 and the shared input are searched in 4 mV half-windows to 0.25 mV, prior 1, bit 3 and the CALEN copy with its own prior in 8 mV half-windows to 0.5 mV, and the ladder copies in 8 mV half-windows to 0.25 mV about the settled tap pair that an operating point of a bare ladder gives first. A search that ends in an edge cell of its window stops the bench with no figure. Before the noise and mismatch runs went in, the coarse search ran to 0.125 mV and the others to 0.125 or 0.25 mV. Each halving costs about a tenth of the bench, and the coarser cells paid for the two new runs. One deck holds at most sixteen comparator copies, because one transient with 78 of them took about 145 s at a 5 ps step, against about 25 s for sixteen.

The transients use a 20 ps maximum step. On the coarse stage at tt (codes 16 and 0 of all eight sizes, ten halvings) a 5 ps step gave the same threshold in ten of the sixteen and one 0.125 mV cell lower in the other six, at twice the CPU time (229 s against 122 s). That comparison was run by hand from the bench's own coarse deck with only the step changed.

Results
-------

The figures below come from ``signoff sim signoff/albrix.toml model --corner CORNER -j 1 --out build/signoff/mf_CORNER_6533387`` on commit 6533387, run two at a time on a machine shared with other jobs. They include the mismatch draw and the noise estimate, with cmp_t140 extracted and the other cells from their schematics. CPU time is the user time of the whole ``signoff sim`` command, extraction included.

=======  ========  ========  ============  ===========  =======  =========  =========  ==========  =============
Corner   DNL LSB   INL LSB   ENOB bin 63   ENOB bin 61  CAL_SAT  sigma_m    sigma_n    CPU time    Trim codes 0 to 14
=======  ========  ========  ============  ===========  =======  =========  =========  ==========  =============
tt       0.114     0.077     4.010         4.016        0        12.47 mV   0.575 mV   8 min 36 s  10 12 14 19 12 14 17 13 14 14 15 13 17 15 13
ss_cold  0.325     0.410     3.913         3.901        0        12.47 mV   0.545 mV   8 min 58 s  16 19 19 25 15 15 20 12 15 16 19 16 24 24 23
ss_hot   0.351     0.294     3.894         3.858        0        13.35 mV   0.671 mV   7 min 36 s  7 11 12 19 11 13 17 13 14 13 15 12 16 15 12
ff_cold  0.160     0.110     3.995         3.998        0        11.11 mV   0.455 mV   8 min 41 s  11 13 15 19 13 14 16 14 14 14 15 14 17 15 13
=======  ========  ========  ============  ===========  =======  =========  =========  ==========  =============

The model_dnl and model_inl rows (at most 0.5 LSB each, at every corner) hold at all four corners. The closest is INL at ss_cold, 0.41 LSB, from transition 1. At both slow corners the extracted cmp_t140 decides 6.25 mV apart after a 0 and after a 1 (Vb 132.29 and 126.04 mV at ss_cold, 162.35 and 156.10 mV at ss_hot), as its layout note reports, against 1.25 mV at tt. The search votes with the comparator's own previous decision, while a rising ramp meets comparator 0 after a 1 in its own frame, so transition 1 sits inside its nominal level (-131.80 mV at ss_cold and -134.12 mV at ss_hot). At ss_cold comparator 0 also keeps a mismatch residual in the same direction. The same parameters with both sigmas set to zero (``model.evaluate`` on the run's ``model_parameters.json``) put transition 1 at -134.86 mV and give an INL of 0.257 LSB.

The sine bench on transistors gave an ENOB of 4.028 at tt at bin 61 (the README's results, CI run of 934d32b), close to the model's 4.016, but that is not the agreement the specification asks for. That comparison is the agreement bench's, at the transistor run's own trim codes.

For a converter without memory the two tones give the same ENOB, because 61 and 63 are both coprime to 128 and the record holds the same set of input values in another order. The figures differ through the priors, the sampling instants, the input pole and the decision noise.

Parameters at tt (mV), from the same run:

========  =========  =========  ======  ======  ======  ======  ======  =====  ======
Size      Vb, 0      Vb, 1      w0      w1      w2      w3      w4      c      t
========  =========  =========  ======  ======  ======  ======  ======  =====  ======
cmp_t000  1.293      1.043      1.957   3.852   7.641   15.281  30.312  1.770  -0.125
cmp_t020  21.770     21.520     1.980   3.898   7.734   15.219  30.688  1.793  0.125
cmp_t040  42.504     42.254     1.871   3.805   7.547   15.094  30.938  2.059  0.625
cmp_t060  61.988     61.738     2.012   3.836   7.734   15.469  31.188  2.074  0.875
cmp_t080  82.863     82.613     1.887   3.836   7.734   15.468  31.188  2.074  0.625
cmp_t100  102.972    102.222    1.903   3.867   7.672   15.344  31.438  2.090  0.875
cmp_t120  124.457    123.707    1.918   3.898   7.734   15.469  31.688  1.856  0.624
cmp_t140  157.004    155.754    1.871   3.805   7.547   15.094  30.938  2.059  -1.125
========  =========  =========  ======  ======  ======  ======  ======  =====  ======

Several sizes share a value in one column (cmp_t040 and cmp_t140 in every weight and c) because they fell in the same 0.25 or 0.5 mV search cell about the same prediction. The tap pairs at tt are 19.969 mV a size up to 139.796 mV for cmp_t140, the ladder gain error 0.146%. The other parameters at tt are a shift of -0.125 mV on cmp_t140 from the other fourteen deciding, an input pole at 1757 MHz and sampling offsets from +8.3 ps (cmp_t000) to -16.2 ps (cmp_t140). At ss_cold they are -0.125 mV, 1523 MHz and +10.7 to -22.2 ps, at ss_hot +0.375 mV, 1656 MHz and +13.3 to -15.3 ps, and at ff_cold +0.375 mV, 1880 MHz and +6.2 to -16.2 ps. The shift from the other fourteen is thus within two steps of the shared copy's 0.25 mV resolution at every corner. Every run folder holds its parameters in ``model_parameters.json``, and ``python3 model/albrix_model.py FILE`` evaluates the model from such a file again in a few seconds.

The bench took 7 min 36 s to 8 min 58 s of one core a corner in these runs. The bench before the noise and mismatch runs went in (commit 5d68273) took 8 min 35 s at tt on the same machine, in a run that overlapped the ss_cold and ff_cold runs above, so the coarser search cells paid for the two new decks and little more. In CI the same bench was about 11 minutes a corner, and nothing here shows that it now stays under 10 there. The narrower windows saved less than the halvings suggest, because a transient costs most when its copies sit close to threshold, which is where the last halvings always are. The timeout stays at 20 minutes so that a loaded machine does not fail it. The bench runs at all four corners for the stretch row and the two model rows, and four more times for the ladder fault.

Agreement
---------

The agreement bench (``agreement`` in ``signoff/albrix.toml``, ``model/agreement_bench.py``) runs the whole converter with its logic at tt, as the ramp bench does, and the model bench's block runs in a second ngspice beside it. From CAL_DONE the bench-side logic plays a rising ramp in 1 mV steps through the bench DAC (``benches/agreement_table.sv``, typed out by ``benches/stimulus.py``). Each inner transition gets eight points, from 3.25 mV below to 3.75 mV above its nominal level, and transitions 1 and 15 get twelve that reach 8.75 mV inward, 128 conversions in all. The bench reads the trim codes that the search left on the TRIM nets after CAL_DONE, and the model converts its noiseless rising ramp with exactly those codes (design review R2). A transistor level is the middle of the 1 mV step in which the code first reaches k, so it is known to 0.5 mV.

The bench prints ``transition_error_mv``, the largest distance between a model level and the transistor level of the same transition, which the model_agreement row judges at 3 mV. It also prints ``codes_reproduced``, the number of comparators on which the model's own search lands on the transistor run's code, and no row judges that. A failed simulation, a search that ended with CAL_SAT, a trim code that changes after CAL_DONE, or a level that falls outside its window stops the bench with no figure.

The figures below come from ``signoff sim signoff/albrix.toml agreement --corner tt -j 2 --out build/signoff/ag_tt`` on commit cdc923e (``make agreement`` runs the same), with cmp_t140 extracted and the other cells from their schematics. The run took 28 min 13 s on a shared machine, for 390 ns of the whole converter. The two ngspice processes and the bench used 37 min of CPU between them, of which the block runs take about 9. It gave ``transition_error_mv = 1.790`` at transition 3, and ``codes_reproduced = 9``. The ramp gave 16 codes and no reversal.

====  =======  ==========  =======  =======
k     nominal  transistor  model    gap
====  =======  ==========  =======  =======
1     -140     -135.75     -134.04  +1.71
2     -120     -118.75     -117.40  +1.35
3     -100     -97.75      -95.96   +1.79
4     -80      -81.75      -80.14   +1.61
5     -60      -60.75      -59.16   +1.59
6     -40      -41.75      -40.10   +1.65
7     -20      -19.75      -19.50   +0.25
8     0        -0.75       -1.02    -0.27
9     20       20.25       19.64    -0.61
10    40       41.25       40.50    -0.75
11    60       60.25       59.56    -0.69
12    80       81.25       80.54    -0.71
13    100      98.25       96.60    -1.65
14    120      119.25      118.04   -1.21
15    140      136.25      135.18   -1.07
====  =======  ==========  =======  =======

The transistor search ended on codes 10 14 14 15 15 15 15 15 15 15 15 15 14 14 10 for comparators 0 to 14, and the model's own search on 11 15 15 15 15 15 15 15 15 15 15 15 15 15 11, so it reproduces nine of them. Every comparator that differs landed one code lower on the transistors, which moves its level by one trim step (3.8 mV for cmp_t140 at tt) toward the middle. The model at its own codes would have given a largest gap of 2.73 mV, at transition 15. That figure is not printed by the bench, and we computed it from the run folder's ``agreement.json`` and ``blocks/model_parameters.json`` with ``albrix_model.Converter``. It is smaller than a step only because the transistor levels lie outward of the model's, as the next paragraph shows.

Every transistor level below the middle (transitions 1 to 7) lies below the model's, and every one above it (9 to 15) lies above, by 0.25 to 1.79 mV. A gain term that the model lacks would look like this, and no run here tells the cause.

The first run (same command on 2813f8a) had seven points from 2.25 mV below to 3.75 mV above every nominal level. It gave the same trim codes and the same levels for transitions 2 to 14, but transition 1 lay above its window and transition 15 below its own, so the bench printed no figure. Those windows had been set from the 2 mV ramp of an earlier CI run, and the code 10 of both outer comparators puts their levels further inward than that. The outer windows now reach 8.75 mV inward and the inner ones start a step lower, which added 23 conversions and about 4 minutes.

Forcing through the taps
------------------------

The first ladder copies set their prior as the fixture copies do, with a 400 mV forcing step in series with the taps. Every ladder copy of size 1 to 7 then ended at the top edge of its window, at tt and at ss_cold. A waveform of cmp_t140's copy showed why: the step moves the gate charge of the two comparators on a tap pair through the tap's decoupling, which moved the pair by about 30 mV. When the step went back before the test conversion, the pair seen by the gates was again about 30 mV short of its target, and it was still recovering 1.3 ns after the test edge. In the search the taps never see such a step. The ladder copies now make both conversions at the test offset, so the prior is the comparator's own previous decision, as in the search's votes, and t is taken against a 200 ohm copy that does the same.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the decision noise is an estimate from .noise, and the bench labels it so. We hold each size at the point halfway through its integration and treat it as a linear transconductor there.

A short transient of the eight sizes, each driven at its own code-16 threshold from ideal sources at 0.8 V common mode, gives the integration window T and the level of DP and DN halfway through it. T runs from the clock's half-supply crossing to the moment the mean of XP and XN has fallen 10% of the supply below its reset level, which is when the cascodes conduct and the latch takes over. In the .noise run CLK is held high, DP and DN are held at that halfway level by voltage sources, and XP, XN, OUTP and OUTN are tied to the supply by 1 H inductors, which fix the operating point and leave the nodes free in the sweep. The output is the difference of the two holding sources' currents, read through noiseless current-controlled sources, which is the differential current that DP and DN would integrate. The input is the source on INP.

The decision is an integrate-and-sample over T, so its rms input noise is::

    sigma_n^2 = integral of S_out(f) |sinc(f T)|^2 df / G(f_low)^2

where S_out is the output density from 1 MHz to 100 GHz at 20 points a decade and G is the transconductance at 1 MHz. Referring by the gain at 1 MHz matters, because the input network rolls the gain off above a few GHz while the drain noise goes on. For white noise this is S_in / (2 T). The bench prints each size's figure and hands the largest to the model as sigma_n (``noise_mv``).

In the tt run of the Results table T is 243 ps for the extracted cmp_t140 and 257 to 275 ps for the schematic sizes, and the estimate is 0.46 mV rms (cmp_t000) to 0.58 mV (cmp_t140). The input-referred density of cmp_t140 is about 13 nV/rtHz from 100 MHz to 1 GHz, and the part below 10 MHz, mostly 1/f noise, is 0.06 mV rms. At ss_hot the largest estimate is 0.67 mV. Against a 20 mV LSB this moves no transition level, and it reaches the search only in votes taken within a millivolt of the tap.

Before trusting a figure that contains rppd, the bench checks that rppd makes noise in this ngspice and kit: an rppd of 2 kohm against 1 kohm in .noise at 1 MHz gives the thermal noise of both within 0.1% (``rppd_noise_ratio``).

Mismatch
--------

The model bench is a command bench, so it runs once for each corner as one sample. No model row asks for samples, and in its runs here SIGNOFF_SEED was empty and the corner's header carried the nominal MOS models with ``.option seed=1``. The bench therefore writes its own copy of that header in which the low-voltage MOS section is swapped for the kit's twin with mismatch (``mos_tt`` becomes ``mos_tt_mismatch``, and so on) and keeps the seed. Every MOS instance then draws its own threshold, mobility, width and length offsets from the kit's area-scaled terms. The draw repeats from run to run: the clean and the faulty tree below gave the same fourteen thresholds at tt.

Under that header it searches the code-16 threshold of two copies of each of cmp_t000 to cmp_t120 behind 200 ohm, as the other fixture copies, in 64 mV half-windows to 8 mV. The pooled sigma of the seven pairs, sqrt(mean(d^2) / 2) over the pair differences d, is the model's sigma_m. Seven pairs can miss the true sigma by about 27%. Both copies of a size share one search window, so every d is a multiple of 8 mV and sigma_m moves in coarse steps: the pair differences at tt and ss_cold were 24, 0, 0, 16, 8, 16 and 32 mV, which gives 12.47 mV at both. The rounding raises sigma_m by about 2% on average. The extracted cmp_t140 is left out because a deck of sixteen copies of it took about four minutes at tt with eight halvings, against 41 s for the fourteen schematic copies with four. Its input pair splits 1.25 um against 3.75 um, close to cmp_t120's 1.4 um against 3.6 um. The model then draws fifteen offsets from sigma_m with its own fixed seed, SIGNOFF_SEED or 1 where that is empty. The first run of the bench read the empty SIGNOFF_SEED as a number and stopped after all its block runs, so the fallback is needed.

At tt sigma_m is 12.47 mV (``mismatch_sigma_mv``), and the searches take the drawn offsets out to within about half a trim step. The trim codes spread from 10 to 19, where the same bench without noise and mismatch (commit 5d68273) gave 11 and 15. Only MOS mismatch is drawn, so the rppd segments of the ladder stay ideal.

Planted fault on the ladder
---------------------------

``tests/faults/cal_ladder_segment_length.patch`` gives ladder segment XR13, between TAP_P4 and TAP_P5, a length of 152 um for 15.2 um, as a dropped decimal point would. The segment is then about ten segments long. At tt the settled pairs become 12.9, 25.7, 38.6, 51.5, 121.3, 134.1 and 147.0 mV for sizes 1 to 7 instead of 20 mV steps, and the searches trim every comparator but the middle one onto those levels (trim codes 12 15 20 13 7 10 15 13 12 11 10 7 23 18 14, against 10 12 14 19 12 14 17 13 14 14 15 13 17 15 13 on the clean tree). A single gain error taken from the outer pair would spread such a fault evenly over all taps and hide it, which is why the model takes the pair of every size. The step from pair 4 to pair 5 then shows in the levels.

The ``[[fault]]`` entry expects ``spec:model_dnl`` to fail. We checked it by hand at tt: the patched tree (``git archive`` of 6533387 into build/, patch applied, layout copied) gave ``dnl_lsb = 2.394`` and ``inl_lsb = 1.212``, against 0.114 and 0.077 for the clean tree at the same commit, with ``signoff sim signoff/albrix.toml model --corner tt -j 1`` in each tree. The faulty run also printed a ladder gain error of -4.99% and an ENOB of 2.546 at bin 63, and took 8 min 40 s of CPU. In CI the entry reruns the row at all four corners, which costs four model runs.

What it leaves out
------------------

The noise figure is an estimate in several ways. The integration window ends at a threshold (10% of the supply on XP and XN) that we chose, and the figure goes as one over the root of T. The pair is linearised at one point halfway through integration, while its current and the DP and DN levels move during it. The noise that the latch adds while it regenerates is left out. Each decision's noise is also drawn independently, so the part below the conversion rate, which stays correlated from one decision to the next, is treated as white.

The mismatch spread comes from seven pairs of schematic cells at the bench's own sample, so it is known to about 27%, and one sigma serves all eight sizes. The draw of the fifteen offsets is the model's own, not the transistor residual bench's, so the model and that bench see different samples.

The sampling instants are an estimate. We take each size's delay from the clock edge to the split of its forcing decision at 400 mV overdrive, less the mean over the eight sizes, as the shift of its sampling instant. No run has checked that this delay moves with the instant at which a comparator stops following its input. The input pole is taken with the comparators in reset.

The shared-input kick is measured on cmp_t140 alone and spread evenly over the other fourteen cells.

The tap kick t is taken after one earlier conversion on the taps, while the search converts every cycle, so any part of the taps' disturbance that builds up over several cycles is missing. The values at tt (-0.1 to 0.9 mV, and -1.1 mV for cmp_t140, in the Results run) are well below the 3.9 mV of design review W1, which was measured on the same ladder with the first landing's comparators, before the neutralised input pair. No run here tells how much of the gap is the pair and how much is the single earlier conversion.
