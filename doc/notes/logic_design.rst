Albrix logic
============

The logic holds two blocks that share one register of decision samples. The
start-up search (``cal_search``) trims the fifteen comparators against the
calibration ladder, and the encoder (``thermo_encoder``) turns the decisions
into the 4-bit code. ``albrix_logic`` is the top, and ``albrix_cosim`` wraps it
for ngspice.

Ports
-----

=============  =========  ===================================================
Port           Direction  Function
=============  =========  ===================================================
clk            in         CLKD from the clock buffer, rising edge active
rst_n          in         Asynchronous reset, active low
dec[14:0]      in         Comparator decisions, each in its own frame
trim[74:0]     out        Trim of comparator i on trim[5i+4:5i], offset binary
cal_en         out        Comparators on their calibration taps
ladder_en      out        Ladder current on, always equal to cal_en
cal_done       out        Codes valid from this edge on
cal_sat        out        A search ended at code 0 or 31
code[3:0]      out        Output code
=============  =========  ===================================================

Search
------

While rst_n is low every trim sits at code 16 and cal_en, ladder_en, cal_done
and cal_sat are low. The first edge after release raises cal_en and ladder_en,
and the ladder gets ``N_SETTLE`` cycles (default 26, from the settling of the
ladder's tap pairs) before the first bit is tried. Then bits 4 down to 0 are tried on all fifteen comparators at once.

Each bit takes six cycles. We count edges from the one that sets the bit
(edge t). The decision sample register captures dec on every edge, and the
sample taken at edge k holds the comparator's evaluation at edge k-1. The
samples of edges t+1 and t+2 are skipped, because they come from the old trim
and from the first evaluation with the new one. The samples of edges t+3, t+4
and t+5 are the three votes, and edge t+6 writes the majority into the bit and
sets the next one. A majority of ones means the tap is still above the
threshold, so the bit is kept at 1.

At the edge that decides bit 0, cal_en and ladder_en fall, cal_sat is loaded
from the final codes and the search stops its own clock through the kit's
clock gate (sg13g2_lgcp_1). With the default ``N_SETTLE`` cal_en is high for
56 cycles. A new reset restarts everything from code 16.

Encoder and latency
-------------------

The thermometer bit of comparator i is dec[i] for i of 7 and above and the
inverse below, because the top swaps the inputs of comparators 0 to 6. A
three-input majority of each bit and its neighbours removes single bubbles,
with a 1 assumed below comparator 0 and a 0 above comparator 14. The corrected
thermometer is registered, and the 1-to-0 edge is found as a one-hot of 16
and encoded in a plain OR plane into the code register.

The code changes two edges after the edge that samples dec, which is three
edges after the comparator evaluation that produced it. For example, the
comparators evaluate a sample at edge 10, dec is sampled at edge 11 and the
code of that sample appears after edge 13.

cal_done rises four edges after the edge at which cal_en falls (edge E). The
evaluation at edge E still sees the taps, and the one at E+1 is the first on
the input. Its code appears after edge E+4, on the same edge as cal_done, so
the codes after E+1, E+2 and E+3 are the last calibration decisions and are
never flagged as valid.

Clock gating
------------

After calibration only the encoder and the cal_done delay run. Yosys
(``synth -flatten``) gives these counts.

==========================================  =======
Flops                                       Count
==========================================  =======
Free-running (dec sample, thermometer,      38
code, cal_done delay)
Behind sg13g2_lgcp_1 (trims, votes, state)  118
Total                                       156
==========================================  =======

The clock gate is enabled while the search is not finished, and its reset
value is enabled, so the search starts on the first edge after release. Note
that sg13g2_lgcp_1 is marked dont_use in the kit's Liberty. It is instantiated
by name, so synthesis keeps it, but the flow must not size it away.

Co-simulation
-------------

``albrix_cosim`` has one 17-bit input and four outputs, each at most 32 bits
wide because the Icarus shim of ngspice carries a port in one 32-bit word.
Listed as in the deck, each port most significant bit first, they form these
vectors.

=====================  =================================================
Deck vector            Bits, first listed first
=====================  =================================================
input (17)             dec[14] ... dec[0], rst_n, clk
output (83)            code[3] ... code[0], cal_sat, cal_done, ladder_en,
                       cal_en, trim[74] ... trim[0]
=====================  =================================================

The d_cosim instance and its model look like this (node lists shortened)::

    alogic [dec_14 ... dec_0 rst_n_d clk_d]
    + [code_3_d ... code_0_d cal_sat_d cal_done_d ladder_en_d cal_en_d
    +  trim_14_4_d ... trim_0_0_d] albrix_cosim
    .model albrix_cosim d_cosim simulation="ivlng"
    + sim_args=["build/rtl/albrix_cosim.vvp"] delay=10p

``make rtl-cosim`` builds the vvp. ngspice opens it relative to its working
directory, and the path is lower-cased on the way, so it must be a lower-case
relative path or a lower-case absolute one. The bridges of the quick deck set
every delay (adc_bridge 10 ps, dac_bridge edges 20 ps, d_cosim 10 ps).
``benches/cosim_quick.sp`` runs from the project root and takes about 2 s.

Verification
------------

``make rtl-test`` runs the testbench in ``tests/rtl`` under Icarus with
``N_SETTLE`` of 16 and 26. Stand-in comparators evaluate on the rising edge
with the trim they hold and drive dec 0.6 ns later. The testbench checks:

- every output is 0 or 1 at every falling edge, reset included
- trims at 16 and controls low throughout reset, also after a reset in the
  middle of a search
- the final code of every comparator, with one tap below code 0 and one
  above code 31 setting cal_sat, and none in the other runs
- the vote window, by two runs in which the stand-ins answer honestly only
  on samples t+3 and t+4 or only on t+4 and t+5 (votes shifted one sample
  either way then fail)
- cal_en high for ``N_SETTLE`` + 30 cycles, cal_done four cycles after cal_en
  falls, and the first code at cal_done taken from the input
- every level from 0 to 15, clean and with each single bubble at least two
  places from the edge, in order and three edges after the evaluation
- no trim change and no gated clock edge after calibration

A bubble next to the edge moves the code by one, as expected of a
three-input majority, and is not tested.

Logic bench
-----------

The logic bench (``logic`` in ``signoff/albrix.toml``) runs albrix_logic in
Icarus with fifteen stand-in comparators whose decisions come from the model.
``benches/logic_bench.py`` evaluates the model for every scenario in
``tests/cases/logic_bench.json`` and writes the decisions into the run folder,
and ``benches/logic_bench.sv`` plays them. The logic is compiled from the
sources and with the Icarus options in ``rtl/rtl.mk``, and each code is paired
with its input through ``CODE_LATENCY`` in ``benches/stimulus.py``, so the bench
follows the logic when either changes. It prints ``failures`` and
``unknown_outputs``, and it exits with an error and no figure when the model,
the compiler or the simulation fails or a figure is missing.

Each stand-in evaluates on the rising edge of CLKD with the trim it holds and
its previous decision as the prior, and drives DEC 0.1, 0.6 or 1.0 ns later,
which spans the input delays the flow assumes. While CALEN is high a cell
answers with the model's decision on its taps for that code and prior. We take
the ladder to give no tap difference for the first 23 cycles after LADEN rises
(the 46 ns its tap pairs need at ss_hot, see the ladder note), so a search that
votes too early ends on other codes. While CALEN is low the cells see an idle
input of -10 mV until a search has ended, and every cell decides 0 there, which
is the prior the model's search starts from. After the search they see 729
conversion inputs: full scale, a rising ramp in 1 mV steps and a falling one in
2.5 mV steps over ±170 mV, eight full-scale steps, 240 random levels (seed 7)
and full scale again. The model converts the same inputs with the trims of its
own search.

The parameter sets are the model bench's at tt, ss_cold and ff_cold from the
clean-clone CI run of 5a4582e. Offsets are added to a cell's threshold in its
own frame.

==================================  ======================================  ===============================================  =======
Scenario                            Change to the parameters                Model's trims, comparators 0 to 14               CAL_SAT
==================================  ======================================  ===============================================  =======
tt                                  none                                    11, 15 (x13), 11                                 0
tt with offsets                     -58 to +57 mV on the cells              14 8 26 13 1 16 10 15 22 6 17 15 30 11 2         0
ss_cold                             none                                    19 24 20 19 19 17 17 15 17 17 19 19 20 24 19     0
ff_cold                             none                                    12 15 16 15 16 15 15 15 15 15 16 15 16 15 12     0
missing reference                   ladder gain error 1 (no tap voltage)    0 0 0 0 0 5 10 15 10 5 0 0 0 0 0                 1
comparator 4 never decides 1        +1000 mV on comparator 4                as tt, 0 at comparator 4                         1
comparator 11 never decides 0       -1000 mV on comparator 11               as tt, 31 at comparator 11                       1
comparator 12 trimmed to code 31    -62 mV on comparator 12                 as tt, 31 at comparator 12                       1
==================================  ======================================  ===============================================  =======

Every scenario runs once. "tt with offsets" runs again with the reset released
at nine phases of CLKD (0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75 and 1.95 ns
after a rising edge), and seven more times with a second reset in the middle of
the run: 3, 27, 40 and 55 cycles after CALEN rises (in the settling wait and in
the trials of bits 4, 2 and 0), 1 and 3 cycles after CALEN falls, and 20 cycles
after CAL_DONE. The bench counts a failure for each of these:

- trims not at 16, or CALEN, LADEN, CAL_DONE or CAL_SAT high, 10 ps after rst_n
  falls at any phase and at every falling edge in reset
- LADEN different from CALEN
- CALEN still low three edges after the release, which leaves room for a
  two-flop synchroniser
- a trim other than the model's search for the same thresholds, or CAL_SAT
  other than the model's, when CALEN falls, and any change of either later
- CAL_DONE other than exactly four cycles after CALEN falls, or falling again
- from CAL_DONE on, a code other than the model's for the input evaluated
  ``CODE_LATENCY`` edges earlier, where a code of an evaluation on the taps
  counts as wrong

The reset test counts every output bit that is x or z, at every falling edge
from the first reset on and 10 ps after each assertion of rst_n.

=====================================  ========  ===============  =============
Run                                    failures  unknown_outputs  Codes checked
=====================================  ========  ===============  =============
Clean tree                             0         0                17,496
Planted early CAL_DONE                 52        0
=====================================  ========  ===============  =============

The clean figures come from ``signoff sim signoff/albrix.toml logic --corner tt
-j 1 --out build/signoff/lb_logic`` on commit ebb2d5e, which took about 4 s. The
planted fault (``tests/faults/cal_done_early.patch``, CAL_DONE taken one stage
early) was run by hand with ``python3 benches/logic_bench.py`` on a copy of
ebb2d5e with the patch applied. ``signoff run signoff/albrix.toml --only
project,lock -j 1 --out build/signoff/lb_only`` on 29c1de0 also planted it and
found it caught by the logic_bench row with 52 failures. That run could not
judge the converter's other fault, because the worktree it ran in had no GDS
of the drawn cell, so the sine row gave no value without the fault. In each of
the 24 runs, and again before two of the resets after CALEN fell, CAL_DONE rose
three cycles after CALEN and the code at that edge came from a decision on the
taps, 26 times each. The same bench on the tree of branch logic (712a045,
``CODE_LATENCY`` 1), with this commit's model, bench and cases copied in, gave
0 and 0 by hand.

With the model's noiseless decisions the three votes of a trial always agree,
so the majority and the vote window are left to the testbench in ``tests/rtl``
with its dishonest stand-ins. Hand runs on patched copies showed it: a majority
that repeats one of its three terms and a first vote one sample early both gave
0 failures on the logic bench and both failed ``make rtl-test``. Note also that
a release on the rising edge only shows the order in which Icarus takes the two
events. The skew of a reset tree (design review W7) cannot show at
register-transfer level.

The model's search against the logic's
--------------------------------------

The logic keeps a trial code for six evaluations and votes on the second to
fourth, because the evaluation at the edge that sets a bit still uses the old
code. The model's search takes five decisions at a code and votes on the third
to fifth. The two end on the same code whenever a cell's decision at a trial
code does not depend on its prior, or when the prior holds, which is the case
where the threshold after a 0 lies above the one after a 1. Every size has that
order at tt, ss_cold and ss_hot.

Where the threshold after a 1 is the higher one and the tap falls between the
two, the decisions alternate. The logic's votes are then (x, not x, x), with x
the decision before the code, and the model's are the opposite, so the two keep
opposite bits. The ff_cold parameters give cmp_t000 and cmp_t020 such a band of
0.125 mV. We put comparator 7's tap in the middle of its band with an offset,
at code 15, 14, 12 and 8 in turn, and the logic and the model ended one code
apart every time (15 against 14 at code 15). With mismatch a cell lands in such
a band now and then, so the model's own search at ff_cold will sometimes miss
the transistor search by a code for this reason alone.

The model's search now takes six decisions at each code with the second to
fourth as votes, after 26 decisions at code 16, and the code-15 case passes as
an ordinary test (``tests/test_logic_bench.py``). The logic bench gave 0
failures and 0 unknown outputs after the change (``signoff sim
signoff/albrix.toml logic --corner tt -j 1`` on main after the merge of the
model's noise and mismatch).
