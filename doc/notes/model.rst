Behavioural model
=================

The model in ``model/albrix_model.py`` computes the converter from a handful of numbers per comparator size, taken from block runs at one corner. It runs the logic's own start-up search on all fifteen comparators, then converts a slow ramp and a coherent sine with the trim codes that the search chose. Every threshold is written in the comparator's own frame, where a higher trim code raises it and cells 0 to 6 see the converter's input swapped.

Equations
---------

For comparator i of size s = \|i - 7\|, with trim bits b0 to b4::

    V(code)      = Vb(s, prior) + sum_b w_b(s) (2 bit_b - 1) + kick(s, input)
    V_cal(code)  = V(code) - c(s) - t(s)
    tap(i)       = (i - 7) x 20 mV x (1 - g)
    V_conv(code) = V_cal(code) + o(s),   o(s) = c(s) + t(s)

c is the CALEN half unit measured on a 200 ohm source. t is what the ladder adds to it: while the comparator integrates on its taps, its own kick and its mirrored partner's move the taps, which a 200 ohm source does not do to the same extent (design review W1). We measure t on the real ladder, so the search in the model lands where the transistor search lands and the conversion threshold follows from the same code.

The kick term is the shift that the other fourteen comparators leave on the shared 200 ohm input when they decide. Each one moves the differential input by the same amount with the sign of its decision in the converter's frame, so at comparator i's transition it is ``kick(14) x (i - (14 - i)) / 14`` in the converter's frame, a gain-like term that is zero at the middle comparator.

The search is the one in ``rtl/cal_search.sv``. It starts at code 16, and for bit 4 down to 0 it sets the bit, lets two decisions pass, keeps the bit on a majority of the next three and goes on. Every decision uses the comparator's previous decision as its prior. CAL_SAT is set if a search ends at code 0 or 31. The encoder is the one in ``rtl/thermo_encoder.sv``, a majority of three neighbours followed by the 1-to-0 edge.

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
g                  ladder gain error                                            settled TAP_P7 - TAP_N7 of those ladders, against 140 mV
kick(14)           shift on the shared input                                    cmp_t140 at code 16 as comparator 14 with the other fourteen on the same input, against it alone
input pole         200 ohm per side into the fifteen inputs and their wires     AC run of that shared input with the comparators in reset, at 250 MHz
sampling instant   per size, against the mean of the eight                      clock edge to the half-supply split of the forcing conversion (400 mV)
=================  ===========================================================  =====================================================

The bench searches codes 16 and 0 first over 128 mV in ten halvings (0.125 mV), then every other threshold about its prediction from those two: in 4 mV half-windows and six halvings (0.125 mV), or in 8 mV or 16 mV half-windows at 0.25 mV for prior 1, bit 3, the CALEN copy with its own prior, the ladder and the shared input. A search that ends in an edge cell of its window stops the bench with no figure. One deck holds at most sixteen comparator copies, because one transient with 78 of them took about 145 s at a 5 ps step, against about 25 s for sixteen.

The transients use a 20 ps maximum step. On the coarse stage at tt (codes 16 and 0 of all eight sizes, ten halvings) a 5 ps step gave the same threshold in ten of the sixteen and one 0.125 mV cell lower in the other six, at twice the CPU time (229 s against 122 s). That comparison was run by hand from the bench's own coarse deck with only the step changed.

Results
-------

The figures below come from ``signoff sim signoff/albrix.toml model --corner CORNER -j 1 --out build/signoff/model_CORNER`` on commit 58e1f7b (tt and ss_cold) and c200966 (ss_hot and ff_cold, the same bench and model code), run two at a time on a shared machine. ``make model`` runs the tt one, and it gave the same tt figures on commit 19e6e29 in 8 min 14 s of CPU time. They are noiseless and without mismatch (see below), with cmp_t140 extracted and the other cells from their schematics.

=======  ========  ========  ============  ====================  =======  ==========  =============
Corner   DNL LSB   INL LSB   ENOB bin 63   ENOB bin 61           CAL_SAT  CPU time    Trim codes 0 to 14
=======  ========  ========  ============  ====================  =======  ==========  =============
tt       0.173     0.108     3.998         3.990                 0        9 min 11 s  11, 15 (x13), 11
ss_cold  0.295     0.260     3.973         3.946                 0        9 min 34 s  19 24 20 19 19 17 17 15 17 17 19 19 20 24 19
ss_hot   0.381     0.379     3.822         3.822                 0        7 min 51 s  8 14 14 14 15 15 15 15 15 15 15 14 14 14 8
ff_cold  0.255     0.162     3.923         3.923                 0        9 min 35 s  12 15 16 15 16 15 15 15 15 15 16 15 16 15 12
=======  ========  ========  ============  ====================  =======  ==========  =============

The sine bench on transistors gave an ENOB of 4.028 at tt at bin 61 (the README's results, CI run of 934d32b), so the model's 3.990 lies close to it, but that is not the agreement the specification asks for. The agreement bench, which compares transition levels at the transistor run's own trim codes, is not built yet.

At both slow corners the extracted cmp_t140 decides about 6.4 mV apart after a 0 and after a 1 (Vb 132.26 and 125.89 mV at ss_cold, 162.44 and 156.06 mV at ss_hot), as its layout note reports, against 1.1 mV at tt. The search votes with the comparator's own previous decision, while a rising ramp meets comparator 0 after a 1 in its own frame. Transition 1 therefore sits at -134.80 mV at ss_cold and -132.42 mV at ss_hot, 5.2 and 7.6 mV inside its nominal level, which is the largest INL at both corners.

For a converter without memory the two tones give the same ENOB, because 61 and 63 are both coprime to 128 and the record holds the same set of input values in another order. The figures differ only through the priors, the sampling instants and the input pole, and at ss_hot and ff_cold they did not move a single code.

Parameters at tt (mV):

========  =========  =========  ======  ======  ======  ======  ======  =====  =====
Size      Vb, 0      Vb, 1      w0      w1      w2      w3      w4      c      t
========  =========  =========  ======  ======  ======  ======  ======  =====  =====
cmp_t000  0.949      0.824      1.926   3.758   7.547   15.094  30.312  1.957  0.000
cmp_t020  21.672     21.547     1.953   3.812   7.656   15.312  30.750  1.984  0.281
cmp_t040  42.793     42.418     1.895   3.820   7.609   15.219  30.812  1.988  0.561
cmp_t060  61.894     61.519     1.918   3.867   7.703   15.406  31.188  2.012  0.842
cmp_t080  82.891     82.516     1.922   3.875   7.719   15.438  31.250  2.016  0.871
cmp_t100  103.063    102.437    1.875   3.844   7.719   15.438  31.500  2.156  0.900
cmp_t120  124.613    123.987    1.949   3.867   7.766   15.531  31.688  2.043  0.928
cmp_t140  156.910    155.785    1.903   3.773   7.578   15.031  30.938  1.871  -1.046
========  =========  =========  ======  ======  ======  ======  ======  =====  =====

The other parameters at tt are a ladder gain error of 0.146%, a shift of -0.126 mV on cmp_t140 from the other fourteen deciding, an input pole at 1757 MHz and sampling offsets from +8.3 ps (cmp_t000) to -16.2 ps (cmp_t140). At ss_cold they are 0.161%, -0.125 mV, 1523 MHz and +10.7 to -22.2 ps, at ss_hot 0.153%, +0.375 mV, 1656 MHz and +13.4 to -15.3 ps, and at ff_cold 0.140%, +0.375 mV, 1880 MHz and +6.2 to -16.2 ps. The shift from the other fourteen is thus within two steps of the shared copy's 0.25 mV resolution at every corner. Every run folder holds its parameters in ``model_parameters.json``, and ``python3 model/albrix_model.py FILE`` evaluates the model from such a file again in a few seconds.

The bench takes 8 to 10 minutes of one core at a corner, up to the 10 minutes it is allowed, and its timeout is 20 minutes so that a loaded machine does not fail it. It runs at all four corners, since the stretch row on ``model.enob`` has no corner list, which adds about 37 core-minutes to a CI run.

Forcing through the taps
------------------------

The first ladder copies set their prior as the fixture copies do, with a 400 mV forcing step in series with the taps. Every ladder copy of size 1 to 7 then ended at the top edge of its window, at tt and at ss_cold. A waveform of cmp_t140's copy showed why: the step moves the gate charge of the two comparators on a tap pair through the tap's decoupling, which moved the pair by about 30 mV. When the step went back before the test conversion, the pair seen by the gates was again about 30 mV short of its target, and it was still recovering 1.3 ns after the test edge. In the search the taps never see such a step. The ladder copies now make both conversions at the test offset, so the prior is the comparator's own previous decision, as in the search's votes, and t is taken against a 200 ohm copy that does the same.

What it leaves out
------------------

Decision noise is not in the figures. The model draws a noise term per decision when it is given a sigma, but there is no .noise estimate of the clocked comparator yet. The bench checks the kit's rppd first: an rppd of 2 kohm against 1 kohm in .noise at 1 MHz gives the thermal noise of both within 0.1%, so rppd does make noise in this ngspice and kit (``rppd_noise_ratio``).

The mismatch spread is zero in the bench's figures, because no block run of the bench has mismatch turned on. The model draws one offset per comparator from a given sigma with a fixed seed, and the search then trims it out to within the step, as on the transistors.

The sampling instants are an estimate. We take each size's delay from the clock edge to the split of its forcing decision at 400 mV overdrive, less the mean over the eight sizes, as the shift of its sampling instant. No run has checked that this delay moves with the instant at which a comparator stops following its input. The input pole is taken with the comparators in reset.

The shared-input kick is measured on cmp_t140 alone and spread evenly over the other fourteen cells.

The tap kick t is taken after one earlier conversion on the taps, while the search converts every cycle, so any part of the taps' disturbance that builds up over several cycles is missing. The values at tt (0.3 to 0.9 mV, and -1.0 mV for cmp_t140) are well below the 3.9 mV of design review W1, which was measured on the same ladder with the first landing's comparators, before the neutralised input pair. No run here tells how much of the gap is the pair and how much is the single earlier conversion.
