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
