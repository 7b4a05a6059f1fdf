Albrix logic
============

The logic holds the start-up search (``cal_search``), which trims the fifteen
comparators against the calibration ladder, and the encoder
(``thermo_encoder``), which turns the decisions into the 4-bit code.
``albrix_logic`` is the top, ``albrix_cosim`` wraps it for ngspice, and
``albrix_pkg`` holds the one constant that the benches share with the RTL,
``CODE_LATENCY``.

The comparators' SR latches hold each decision from one evaluation to the
next, so we use them as the sampling register. The encoder works on DEC
directly into the 4-bit CODE register, and the search samples DEC into its own
registers behind the kit's clock gate. After the search only CODE and
CAL_DONE run on CLKD.

Ports
-----

=============  =========  ===================================================
Port           Direction  Function
=============  =========  ===================================================
clk            in         CLKD from the clock buffer, rising edge active
rst_n          in         Reset, active low, asserted at once and released
                          through two flops
dec[14:0]      in         Comparator decisions, each in its own frame
trim[74:0]     out        Trim of comparator i on trim[5i+4:5i], offset binary
cal_en         out        Comparators on their calibration taps
ladder_en      out        Ladder current on, always equal to cal_en
cal_done       out        Codes valid from this edge on
cal_sat        out        A search ended at code 0 or 31
code[3:0]      out        Output code
=============  =========  ===================================================

Reset
-----

rst_n clears the two synchroniser flops at once, and their output clears every
other flop, so all outputs go to their reset values without a clock. The
release passes through both flops, so every flop of the logic leaves reset on
the same edge, and the step out of IDLE comes one edge later. cal_en and
ladder_en are bit 0 of the state register, whose four states are in Gray order
(IDLE 00, SETTLE 01, SEARCH 11, DONE 10). They are high exactly in SETTLE and
SEARCH, and no release can start a search with the ladder off, which was
finding W7 of the design review.

The synchroniser runs on the gated clock of the search. A reset clears the
state to IDLE and so opens the gate, so the release is still seen, and the two
flops cost nothing after calibration.

Search
------

While rst_n is low every trim sits at code 16 and cal_en, ladder_en, cal_done
and cal_sat are low. Three edges after release cal_en and ladder_en rise, and
the ladder gets ``N_SETTLE`` cycles (default 16, from the settling of the
ladder's tap pairs) before the first bit is tried. Then bits 4 down to 0 are
tried on all fifteen comparators at once.

Each bit takes six cycles. We count edges from the one that sets the bit
(edge t). The search's own sample register captures DEC on every edge, and the
sample taken at edge k holds the comparator's evaluation at edge k-1. The
samples of edges t+1 and t+2 are skipped, because they come from the old trim
and from the first evaluation with the new one. The samples of edges t+3, t+4
and t+5 are the three votes, and edge t+6 writes the majority into the bit and
sets the next one. A majority of ones means the tap is still above the
threshold, so the bit is kept at 1.

At the edge that decides bit 0, cal_en and ladder_en fall and cal_sat is loaded
from the final codes. DEC reaches the sample register through an AND with
cal_en, so from then on the search's inputs hold still. The state then counts
three more edges and closes the kit's clock gate (sg13g2_lgcp_1), and
cal_done rises on the next edge from its own flop on the free-running clock.
With the default ``N_SETTLE`` cal_en is high for 46 cycles and cal_done rises
53 edges after release. A new reset restarts everything from code 16.

Encoder and latency
-------------------

The thermometer bit of comparator i is dec[i] for i of 7 and above and the
inverse below, because the top swaps the inputs of comparators 0 to 6. A
three-input majority of each bit and its neighbours removes single bubbles,
with a 1 assumed below comparator 0 and a 0 above comparator 14, and the
1-to-0 edge of the corrected thermometer selects the code. We fold the
majority into the edge detect. For thermometer bits a, b, c and d in a row,
maj(a, b, c) and not maj(b, c, d) is a and not d and (b xor c), so each of the
fifteen edges is the OR of two four-input products (1100 and 1010), and an OR
plane of eight edges per bit gives the code. The result is the same as
correcting first and detecting after.

CODE is loaded on the first CLKD edge after the evaluation, so
``CODE_LATENCY`` is 1. For example, the comparators evaluate a sample at edge
10, DEC settles 0.1 to 1.0 ns later, and the code of that sample is loaded at
edge 11. The constant lives in ``rtl/albrix_pkg.sv``. The encoder stops
elaboration if it is not 1, the testbench pairs its codes through it, and
``benches/stimulus.py`` reads it from the file, so the ramp post script and the
stimulus player's tail use the same value. The first landing had three edges
(a decision sample, a corrected thermometer and CODE).

cal_done rises four edges after the edge at which cal_en falls (edge E). The
evaluation at edge E still sees the taps, and the one at E+1 is the first on
the input. Its code appears after edge E+2, so the code seen with cal_done at
E+4 comes from the input (evaluation E+3).

Timing of the encoder path
--------------------------

DEC may arrive 1.0 ns after CLKD at the slow Liberty, which leaves the encoder
0.7 ns in a 2 ns period once setup and clock skew are taken. The path is an
inversion for comparators 0 to 6, a four-input product and an OR of sixteen
products. The flow has not been run on this logic, so its slack is still to be
measured there. A scratch estimate on commit 10a3bd2 (Yosys ``synth -top
albrix_logic -flatten``, ``dfflibmap`` and ``abc`` on
sg13g2_stdcell_slow_1p08V_125C, then OpenSTA with a 2 ns clock on clk, DEC
input delays of 1.0 ns maximum and 0.1 ns minimum, ideal clocks and no wire
load) gave these figures. The harness loads every DEC with a sg13g2_buf_1,
since the flow buffers its ports, so we also timed the netlist behind a
buffer on each DEC.

=====================================================  ===========  =========
DEC to CODE at the slow Liberty                        Path         Slack
=====================================================  ===========  =========
Logic only, DEC with a sharp edge                      0.623 ns     0.147 ns
Logic only, DEC with a 0.1 ns transition               0.668 ns     0.102 ns
Behind a sg13g2_buf_4 port buffer, 0.1 ns transition   0.793 ns     -0.023 ns
Behind a sg13g2_buf_1 port buffer, 0.1 ns transition   0.859 ns     -0.090 ns
=====================================================  ===========  =========

The setup time of sg13g2_dfrbpq_1 at CODE is 0.230 ns, and the hold slack at
the fast Liberty (same netlist, 0.1 ns minimum input delay) is 0.158 ns. The
logic alone is four gates (or2, nor2b, nor3, nand4) and fits the budget. With
a port buffer it does not, by 0.02 to 0.09 ns, before any gate is sized up.
Synthesising the encoder alone behind sg13g2_buf_4 buffers gave 0.918 ns with
the majority folded in (as written) and 0.862 ns with the majority written
ahead of the edge detect, so the mapping alone moves the path by about 0.1 ns.
The flow sizes gates and buffers for timing, which this estimate does not, so
the figures show that the path is near its budget rather than predict the
flow's slack. If the
flow does not close it with margin, one register of the fifteen decisions goes
first, which makes ``CODE_LATENCY`` 2 and costs about 0.5 mW. Every bench
and post script follows the constant. The same synthesis counts 138 flops
(sg13g2_dfrbpq_1) and 784 cells in 12,826 um2. Five flops (CODE and cal_done)
run on the free-running clock and 133 behind the clock gate.

Note that a DEC near mid-rail now reaches the encoder's gates directly. The
SR latches resolve a slow decision well before the next CLKD edge in every
ramp run so far (DEC changes at most 0.979 ns after CLKD, README results), but
a decision left unresolved would now show in CODE rather than in a register.

Clock gating
------------

After calibration only CODE (four flops) and cal_done run on the free-running
clock. Everything else, the synchroniser and the search's own sample register
included, sits behind sg13g2_lgcp_1, and the search's inputs are held, so no
gate of the search switches in conversion. The first landing had 38 flops on
the free-running clock (design review W5).

The clock gate is enabled in reset, so the search starts as soon as the
synchroniser releases. Note that sg13g2_lgcp_1 is marked dont_use in the kit's
Liberty. It is instantiated by name, so synthesis keeps it, but the flow must
not size it away.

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
Its code probes sit at fixed times, and the first one (126.5 ns) now falls
before cal_done because the synchroniser delays the search by two edges.

Verification
------------

``make rtl-test`` first runs ``verilator --lint-only -Wall`` on the RTL, with a
plain latch model of the clock gate (``tests/rtl/sg13g2_lgcp_1.sv``), because
the kit's model is written for event simulators. Every RTL file opens with
```default_nettype none`` and closes with ```default_nettype wire``, so the
kit's models that follow on the Icarus command line keep their implicit nets.
It then runs the testbench in ``tests/rtl`` under Icarus with ``N_SETTLE`` of
16 and 26. Stand-in comparators evaluate on the rising edge with the trim they
hold and drive DEC 0.6 ns later. While cal_en is low they answer from the
input instead of the taps, so a search that ran with the ladder off would end
on wrong codes. The testbench checks:

- every output is 0 or 1 at every falling edge, reset included
- trims at 16 and all outputs low 0.1 ns after rst_n falls, with no clock
  edge between, and throughout reset, also after a reset in the middle of a
  search
- the final code of every comparator, with one tap below code 0 and one
  above code 31 setting cal_sat, and none in the other runs
- the vote window, by two runs in which the stand-ins answer honestly only
  on samples t+3 and t+4 or only on t+4 and t+5
- cal_en rising three edges after release and high for ``N_SETTLE`` + 30
  cycles, for releases 0, 0.01, 0.5, 1.0, 1.5 and 1.99 ns after a rising
  edge (at 0 ns the release races the edge, so one edge earlier is accepted)
- cal_done four cycles after cal_en falls, with the code at cal_done taken
  from the input
- every level from 0 to 15, clean and with each single bubble at least two
  places from the edge, in order and ``CODE_LATENCY`` edges after the
  evaluation
- no trim change and no gated clock edge after calibration

A bubble next to the edge moves the code by one, as expected of a
three-input majority, and is not tested.

``tests/test_code_latency.py`` runs a second small testbench that steps DEC
up and down after cal_done and counts the edges to CODE on its own, without
the package, and compares them with ``stimulus.CODE_LATENCY``. The ramp post
script also reads the six full-scale steps that come before the ramp, and
refuses a record in which they do not read codes 15 and 0, since a wrong
latency would otherwise shift every level by one ramp step per edge without
an error (finding W8). ``tests/test_post_scripts.py`` builds records with the
latency off by one either way and expects that refusal.

Results at tt
-------------

We ran the ramp and sine benches of the converter at tt on this logic, and the
ramp bench on the previous logic for the level-by-level comparison, each on
one core (about 34 minutes a run):

- this logic, commit f4604db: ``make rtl``, then ``signoff sim
  signoff/albrix.toml ramp --corner tt -j 1 --out build/signoff/logic_ramp_tt``
  and the same for ``sine`` (``--out build/signoff/logic_sine_tt``). The ramp's
  post script ran from commit 3fffbf3, which adds only the check of the
  full-scale steps to it, and the check passed.
- previous logic, commit 1d226dc exported with ``git archive`` to a scratch
  folder: ``make rtl layout``, then the same ramp command with ``--out
  build/signoff/main_ramp_tt``.

========================================  ==================  ============
Figure at tt                              Previous logic      This logic
========================================  ==================  ============
Codes on the ramp                         16                  16
Reversals                                 0                   0
Transition levels t1 ... t15              listed below        same
Worst transition error                    4.25 mV             4.25 mV
DEC after CLKD, earliest                  0.2288 ns           0.2289 ns
DEC after CLKD, latest                    0.7472 ns           0.6933 ns
CAL_SAT after the sine run's search       0 (README)          0
ENOB, sine                                4.0284 (README)     4.0284
Power with the ladder off, sine           1.7116 mW (README)  1.7116 mW
CAL_DONE after the start of the ramp run  125.0 ns            129.0 ns
========================================  ==================  ============

The previous logic's sine figures are those of the clean-clone CI run of
f43939d in the README, whose circuits and benches 1d226dc shares. Both ramp
runs gave these levels in mV, from t1 to t15: -136.25, -118.25, -98.25,
-82.25, -60.25, -42.25, -20.25, -0.25, 19.75, 41.75, 59.75, 81.75, 97.75,
119.75 and 135.75. Had the post script kept the old latency of three edges,
each level would have read two ramp steps (4 mV) low, and the step check
now refuses such a record instead.

The power row reads the analog supply only, so it does not see the logic. The
latest DEC change differs in one decision. Comparator 5 at -41.25 mV, within
1 mV of its threshold, decided 0.747 ns after CLKD on the previous logic and
0.674 ns on this one, while the latest decision on this logic is comparator
14 at 136.75 mV with 0.693 ns in both runs. Near its threshold the decision
time is steep, and the whole record runs 4 ns later after the start of the
simulation, because the synchroniser adds two edges before the search. No
figure failed in these runs, and no design failure was met. The slow corners
and the residual bench were not rerun on this logic.

The ramp and residual benches were then run at ss_cold on 10a3bd2 (``signoff
sim signoff/albrix.toml residual --corner ss_cold --samples 2 -j 2`` and
``signoff sim signoff/albrix.toml ramp --corner ss_cold -j 1``). The two
residual samples gave exactly the figures of main (5.875 and 6.625 mV, signed
mean -3.125 mV, same command on 49c3cc7). The ramp printed no codes, because
one DEC change came 1.0145 ns after CLKD, outside the 0.1 to 1.0 ns window in
which the post script accepts a record: comparator 2 at -99.25 mV, close to
its threshold. The next latest was comparator
14 at 138.75 mV with 0.979 ns, as in main's CI run of f43939d (0.9785 ns). The
search starts two edges later on this logic, so a comparator may end one fine
step away from where it ended before, and at ss_cold a decision that close to
threshold takes about 1 ns on the drawn cmp_t140 (decision row). The late DEC
is the slow comparator's, not the logic's, but the branch is not merged until
the ramp at ss_cold gives codes.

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
the ladder to give no tap difference for the first 14 cycles after LADEN rises
(the 26.2 ns its tap pairs need at ss_hot, see the ladder note), so a search that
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
fourth as votes, after the logic's N_SETTLE decisions at code 16, and the code-15 case passes as
an ordinary test (``tests/test_logic_bench.py``). The logic bench gave 0
failures and 0 unknown outputs after the change (``signoff sim
signoff/albrix.toml logic --corner tt -j 1`` on main after the merge of the
model's noise and mismatch).

Closing the flow on the reworked logic
--------------------------------------

The flow bench on the reworked logic merged with main (``signoff sim signoff/albrix.toml flow --corner tt -j 1``)
gave a setup slack of -0.884 ns at the slow corner, hold -0.069 ns and 1.52 mW. The worst path ran from a DEC
input through 0.77 ns of hold delay that the flow adds for the fast corner, and then through the encoder into
CODE. The encoder's path does not close in the cycle once that delay is in, so DEC is registered first again
(CODE_LATENCY 2), as the Operation section allows. The search now votes on the encoder's DEC register instead of
a sample register of its own, so each DEC input carries one hold delay instead of two in series.

The search's paths were then cut by flops ahead of their fan-out:

- ``decide`` and ``finished`` are registered a cycle early, so the count decode drives neither the 75 trim enables
  nor the clock gate's enable, whose clock pin sits at the root of the tree while the search's flops sit at its
  far end.
- the bit under test is a one-hot ``bit_select`` register.
- the saturation test on bits 4 to 1 is registered while bit 0 is voted, so CAL_SAT still settles on the edge
  that ends the search.

The SDC gives trim, cal_en, ladder_en and cal_sat two periods, because the search skips the first evaluation after
a trim change, the first code after CALEN falls never reaches CAL_DONE, and CAL_SAT is read with CAL_DONE. The hold
repair margin went from 0.05 to 0.1 ns.

===============================================  =========  ========  =========
Flow bench on this branch                        Setup      Hold      Power
===============================================  =========  ========  =========
merged with main, CODE_LATENCY 1                 -0.884 ns  -0.069    1.52 mW
DEC register first                               -0.413     0.071     2.01
with the decide and finished strobes, one-hot    -0.133     -0.009    1.90
with the multicycle outputs, hold margin 0.1     -0.009     0.126     1.91
with cal_sat multicycle                          0.004      -0.014    1.91
search votes on the encoder's DEC register       -0.122     0.097     2.10
===============================================  =========  ========  =========

In the last run the worst path is the code output. The tree builder pads the free-running registers with 0.7 ns
of delay buffers (CTS-0033, balancing latency) to match the gated branch, so CODE leaves 1.52 ns after the
CLKD port edge against 1.40 ns allowed by the 0.5 ns output budget. ``-delay_buffer_derate 0`` did not stop the
padding (same result). The logic's power estimate stays about twice the 1.0 mW goal. This branch is still not
merged, for the ss_cold ramp above.
