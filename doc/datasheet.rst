Albrix datasheet
================

Albrix is a 4-bit, 500 MS/s flash ADC for the baseband of a UWB ranging receiver on IHP SG13G2. Fifteen clocked StrongARM comparators carry their thresholds in their own input pairs, so there is no reference ladder in the conversion path. Each comparator has a 5-bit capacitive trim, which a start-up search sets against a small calibration ladder. A bubble-corrected thermometer encoder gives the 4-bit code.

Operating conditions
--------------------

==========================  =======================================
Supply                      1.14 to 1.32 V, 1.2 V typical
Temperature                 -20 to 85 C
Input full scale            320 mV peak-to-peak differential, 20 mV a code
Input common mode           0.8 V
Source impedance            200 ohm per side
Sample rate                 500 MS/s
Clock duty cycle            50 %
Reference (REFP, REFN)      0.88 V and 0.72 V from 10 ohm or less
Bias (IBIAS)                10 uA into the pin
==========================  =======================================

Pins
----

=============  =========  ====================================================
Pin            Direction  Function
=============  =========  ====================================================
INP, INN       in         differential input
REFP, REFN     in         calibration reference, used only during the search
IBIAS          in         10 uA bias current for the comparator tails
CLK            in         CMOS sample clock, rising edge samples
RST_N          in         active-low reset, restarts the calibration
CODE[3:0]      out        output code, offset binary (0 at the most negative input)
CAL_DONE       out        high once the codes come from the input
CAL_SAT        out        high if any trim search ended at code 0 or 31
VDD, VSS       supply     1.2 V and ground
=============  =========  ====================================================

Key parameters
--------------

Every figure is a simulation. "Extracted" means the run simulated cmp_t140 (comparators 0 and 14) from its extracted layout and every other cell from its schematic, "model" that it comes from the Python model with parameters from block runs at the same corner, and "flow" that it is the kit's OpenROAD flow's estimate. The run is the clean-clone CI run of d1bf868 (``bash .ci/run``). Min and max are over the four corners of the specification (tt, ss_cold, ss_hot and ff_cold), and typical is tt.

=========================================  ========  ========  ========  ======  =========  ==================================
Parameter                                  Min       Typical   Max       Unit    Source     Note
=========================================  ========  ========  ========  ======  =========  ==================================
Resolution                                           4                   bit
Sample rate                                          500                 MS/s
Output codes on a full-scale ramp          16        16        16                extracted
Code reversals on a rising ramp            0         0         0                 extracted
Transition error after calibration                   2.25      3.75      mV      extracted  limit 6 mV, 2 mV ramp grid
ENOB, 238.28125 MHz, 128 samples                     4.02                bit     extracted  tt only
ENOB at Nyquist                            3.85      3.94      4.00      bit     model      with mismatch, noise estimated
DNL after calibration                                0.22      0.24      LSB     model      one mismatch draw a corner
INL after calibration                                0.14      0.27      LSB     model      one mismatch draw a corner
Model against transistor levels                      2.53                mV      both       limit 3 mV, tt only
Analog supply power, ladder off                      1.71                mW      extracted  tt only
Logic power after calibration                        2.10                mW      flow       typical Liberty, tone activity
Decision time, 2 mV overdrive              0.44      0.55      0.79      ns      extracted  limit 0.8 ns, on CLKA
Kickback at the input, 200 ohm source      2.98      3.82      4.05      mV      extracted  limit 4 mV, missed at -160 mV
Trim step                                  2.31      3.75      4.81      mV      extracted  limit 3 to 6 mV, missed at ss_cold
Trim range below the mid code              40.8      61.7      70.6      mV      extracted  45 mV, missed at ss_cold
Trim range above the mid code              36.9      57.7      66.2      mV      extracted  45 mV, missed at ss_cold
DEC after the logic clock                  0.20                0.88      ns      extracted  window 0.1 to 1.0 ns
Start-up calibration                                 53                  cycles  RTL        N_SETTLE 16
=========================================  ========  ========  ========  ======  =========  ==================================

The residual threshold error after the search is specified at the slow corners over 40 mismatch samples. In the same run 10 samples at ss_cold and 7 at ss_hot gave no figure, because comparator 14 had not decided when CLKA fell, at a test input within a fraction of a millivolt of its threshold, and DEC was still between logic levels before the next evaluation. The other 30 and 33 samples reached 4.375 mV at ss_cold and 4.875 mV at ss_hot, none above the 5 mV limit, with signed means of -0.90 and +0.59 mV. The kickback row is the kickback bench's worst over its three inputs: 2 mV either side of the threshold and held at both ends of the full scale. It is largest with the input held at -160 mV, the bottom of the full scale, where it misses the 4 mV limit at ff_cold; near the threshold it stays at 2.4 mV or less. Every limit that a figure above misses stands in signoff/pending with its cause.

Figures by corner
-----------------

Same run as above.

=====================================  ========  ========  ========  ========  ======
Figure                                 tt        ss_cold   ss_hot    ff_cold   Unit
=====================================  ========  ========  ========  ========  ======
Transition error (ramp)                2.25      3.75      2.25      2.25      mV
Earliest DEC after CLKD                0.218     0.245     0.259     0.199     ns
Latest DEC after CLKD                  0.661     0.883     0.830     0.503     ns
Decision time (cmp_t140 extracted)     0.553     0.788     0.729     0.440     ns
Kickback near the threshold            2.07      2.13      1.66      2.38      mV
Kickback, worst (input at -160 mV)     3.82      3.21      2.98      4.05      mV
Smallest trim step                     3.75      2.31      3.06      4.25      mV
Largest trim step                      4.13      2.81      3.50      4.81      mV
Model ENOB at Nyquist                  3.94      3.92      3.85      4.00      bit
Model DNL                              0.22      0.23      0.24      0.16      LSB
Model INL                              0.14      0.27      0.25      0.09      LSB
Ladder gain error (model bench)        0.206     0.217     0.208     0.205     %
Input network pole (model bench)       1769      1535      1668      1890      MHz
=====================================  ========  ========  ========  ========  ======

Plots
-----

The plots are drawn by ``doc/plots.py`` from the run folders of the clean-clone CI run of d1bf868 (``python3 doc/plots.py build/signoff/albrix/spec "CI run of d1bf868"``), and the layout picture by ``make layout-png`` from the same commit.

.. image:: transitions.png

The ramp's transition levels at the four corners, less their nominal levels. The ramp steps by 2 mV, so each level is known to within 2 mV.

.. image:: model_linearity.png

DNL and INL from the model at each corner. The line is the median and the band the range over 50 draws of the model's mismatch and decision noise. At ss_cold the range reaches about -0.9 LSB of DNL near transition 2 and 0.9 LSB of INL at transition 2 in some draws, while the model rows judge one draw a corner. We have not yet looked into those draws. The short trim range at ss_cold is the first suspect.

.. image:: spectrum_tt.png

Spectrum of the sine bench's 128 codes at tt.

.. image:: trim_curve.png

cmp_t140's threshold against its trim code at both priors, from the trim bench on the extracted cell.

.. image:: cmp_t140_layout.png

The drawn cmp_t140, 1,262 um2 in the LVS figure.

Power and figure of merit
-------------------------

The analog part takes 1.71 mW at tt and 500 MS/s with the ladder off, measured on transistors in the sine run. The logic's power is the flow's estimate, 2.10 mW at the typical Liberty with the switching activity of the same tone after calibration. Together that is about 3.81 mW, above the goal of 2.5 mW for the whole IP and 1.0 mW for the logic. The search and its clock stop after calibration, and most of what remains goes into the DEC and CODE registers and the free-running clock branch, which the tree builder pads with delay buffers (logic note).

The Walden figure of merit P / (2^ENOB x fs) is given below beside the figures of Torfs et al. (Low-Power 4-bit Flash ADC for Ranging Applications, Table 1). Their figures are measured on silicon in 0.18 um CMOS at 1.8 V, ours are simulated, so the comparison shows only that the design is in the same range.

=======================================  ==========  =====  =======  ======  ==========
Design                                   Technology  fs     ENOB     Power   FoM
=======================================  ==========  =====  =======  ======  ==========
Albrix, analog part (tt, simulated)      SG13G2      500    4.03     1.71    0.21 pJ
Albrix, with the logic's flow estimate   SG13G2      500    4.03     3.81    0.47 pJ
Torfs et al., Table 1                    0.18 um     700    3.77     4.43    0.46 pJ
=======================================  ==========  =====  =======  ======  ==========

Sample rates are in MS/s and powers in mW. Our ENOB is the sine bench's at 238.28125 MHz, close to Nyquist. Torfs et al. give their ENOB at Nyquist and report 0.42 pJ for the core alone at 500 MS/s.

Area
----

Only cmp_t140 is drawn. The other areas are estimates, and the table says how each was made.

==========================  ===========  ====================================================
Block                       Area (um2)   Source
==========================  ===========  ====================================================
cmp_t140 (two instances)    2 x 1,262    drawn, the LVS figure of its layout
Other 13 comparators        13 x 1,262   estimated as the drawn cell's footprint
Calibration ladder          2,700        estimated, three times its devices (900 um2)
Tail bias                   11,000       estimated, mainly the VBN decoupling gate (10,000 um2)
Clock buffer                300          estimated from its 17 um2 of gate
Logic                       26,761       core of the stock flow's placed and routed run
Total                       59,700       sum of the above, rounded
==========================  ===========  ====================================================

Views
-----

==========================  =========  ======  =========  ===  =====  ====
Block                       Schematic  Layout  Extracted  RTL  Model  Flow
==========================  =========  ======  =========  ===  =====  ====
cmp_t140                    yes        yes     yes             yes
cmp_t000 to cmp_t120        yes                                yes
comparator_core             yes        yes     yes
cal_ladder                  yes                                yes
tail_bias                   yes
clock_buffer                yes
albrix_logic                                              yes  yes    yes
albrix_adc (top netlist)    yes
==========================  =========  ======  =========  ===  =====  ====

The top netlist is typed out by cells/albrix_adc.py. The model holds each comparator size's thresholds, trim weights and kick, the ladder's gain error and the logic's search (model/albrix_model.py). The layout and the flow's GDS are made in build/ and not committed.

Start-up sequence
-----------------

The calibration trims every comparator against the ladder once, after reset, and keeps the codes until the next reset. The codes do not follow temperature. Codes found at -20 C and held at 85 C lose codes 0 and 15 at the slow corner, because the outer built-in thresholds rise with temperature while the held trim stays put. The system must therefore repeat the calibration (RST_N low, then high) whenever the temperature has moved since the last one. The trims are only as good as the reference and clock during the search, so the system must keep RST_N low until:

1. VDD is within its range and IBIAS has settled (VBN is decoupled by about 55 pF and needs a few microseconds),
2. REFP and REFN have settled to within 0.1 mV of their final values (the ladder's error budget is 0.5 mV on the outermost tap pair, and a reference at 85% of its span would move the outer thresholds by about 21 mV without setting CAL_SAT),
3. CLK is running at its final rate.

RST_N clears the logic at once, and its release is taken through two flops on CLKD. Two edges after RST_N rises, the logic turns the ladder on, waits 16 cycles for the tap pairs to settle, searches bits 4 to 0 with a majority of three decisions each, turns the ladder off and gates the clock of the calibration registers. CAL_DONE rises four cycles after the search ends, so the first code seen with CAL_DONE high comes from the input. The whole sequence takes 53 clock cycles (about 106 ns at 500 MS/s). CAL_SAT high means the reference was missing or out of range, and the codes must not be used.

Conversion
----------

The comparators evaluate on the rising edge of CLK and reset while it is low. Every figure is taken with a 50 % duty cycle. A shorter high phase leaves the slow-corner decisions too little time, and at 45 % decisions 2 mV from the threshold were seen to fail. Each decision is held in a latch until the next evaluation and registered by the logic on the next rising edge of CLKD. CLKD is taken from the comparator clock's buffer chain and lags CLKA by about 0.13 ns at ff_cold and 0.26 ns at ss_cold (clock bench, development runs), so that each DEC changes between 0.1 and 1.0 ns after the CLKD edge of its own evaluation, the window that the logic's input delays assume. The encoder works on that register, and CODE is loaded one edge later, two CLKD edges after the evaluation (CODE_LATENCY in rtl/albrix_pkg.sv).

Results
-------

The figures simulate cmp_t140 (comparators 0 and 14) from its extracted layout and every other cell from its schematic, with the kit's device models, estimated wire loads and junction areas. The table below is typed out from one clean-clone CI run, which it names. Rows that the drawn cell misses at the slow corners are listed in signoff/pending. The sign-off table in ``build/signoff/albrix/spec/table.md`` is regenerated by every ``make signoff`` and is the reference.

.. include:: results.rst
