Design review
=============

The architecture was reviewed before any design work, and a second reading of the plan added two cases (S1 and S2). T1 was found in the whole-converter runs. V1, V2 and W1 to W8 came from the review of the landing that met every built row on the schematic, when the plan was revised, and W7 and W8 came in with the reworked logic. X1 to X3 came from runs of the finished converter outside its benches' conditions. Each row gives the failing case, how bad it is, what we changed and which run now covers it. "Pending" in the last column means the covering bench or part is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A CALEN unit of half a capacitor shifts the threshold by a quarter step, so the search lands up to three quarters of a step low and the residual exceeds 5 mV at a 5.4 mV step.
     - blocks residual
     - CALEN moves half a unit from one integrating node to the other, like a trim bit, which is half a step at constant load.
     - trim bench (CALEN shift as a share of the step), residual row
   * - R2
     - The model's own search can end one code away from the transistor search, which puts the two transfer curves a step apart.
     - blocks model agreement
     - The agreement bench evaluates the model at the trim codes of the transistor run and only reports how many codes the model's own search reproduces. At tt it reproduced nine of the fifteen, every other one a code higher than the transistor search (model note, Agreement).
     - agreement bench, row model_agreement
   * - R3
     - The unequal pair of cmp_t140 draws more channel charge on its wide side. On the shared calibration taps comparators 0 and 14 add up, while in conversion the mirrored pair cancels, so the trim is set against a shifted tap.
     - risks residual
     - A dummy gate on the narrow side balances the channel charge. Taps are decoupled and the search waits for them to settle. The residual bench calibrates comparators 0 and 14 together on shared taps and measures through the shared 200 ohm input.
     - residual bench
   * - R4
     - A trim unit made of the smallest MIM capacitor needs integrating nodes of 105 fF or more, which breaks power and decision time.
     - blocks power and decision time
     - Trim units are kit MOS devices.
     - trim bench, power row
   * - R5
     - The equal-width cmp_t000 has a 13% smaller trim step than cmp_t140, below 3 mV at the low end.
     - risks trim step
     - Every size has its pair and tail set so that its trim sensitivity is within 5% of cmp_t140's. The trim bench takes the union of both extreme cells.
     - trim rows
   * - R6
     - Driving the outer comparator at 140 mV plus or minus 2 mV at a corner where its threshold has moved gives two equal decisions at large overdrive and a decision time that is too fast.
     - risks decision time (false pass)
     - The decision bench measures the threshold after each prior first and prints a decision time only when the two decisions at plus and minus 2 mV differ.
     - decision bench
   * - R7
     - A ones-count encoder gives sixteen monotonic codes whatever the thresholds are, so the ramp rows pass after a failed calibration.
     - risks ramp rows (false pass)
     - Plain edge-and-OR-plane encoder. Whole-ADC benches print nothing unless CAL_DONE rose and CAL_SAT stayed low. The ramp counts drops and out-of-order transitions and prints the worst transition error. A planted fault reverses the calibration taps of the swapped cells.
     - ramp and sine rows; the planted fault, caught by the calibration row of the sine run
   * - R8
     - CAL_DONE rose while the pipeline still held calibration decisions, so the first codes of a record were wrong.
     - risks monotonicity and ENOB
     - CAL_DONE rises four cycles after CALEN falls, and every record starts at CAL_DONE.
     - logic Icarus test; logic bench
   * - R9
     - About 150 flops running at 500 MHz would take about 2.7 mW, which the analog power row cannot see.
     - blocks the power limit in fact
     - The calibration registers are clock-gated after the search. The flow will report logic power as an estimate.
     - logic synthesis flop count; flow report (pending)
   * - R10
     - Benches that load VBN with one tail miss the dip that fifteen tails cause at the evaluation edge.
     - risks trim step and agreement
     - Benches that hold tail_bias load VBN with fifteen tails and print the dip, and the decoupling is sized for 1 mV.
     - trim and residual benches
   * - R11
     - The CPU budget left out runs and used too low a rate.
     - risks CI time
     - Every bench is itemised and CI prints the CPU time of each run.
     - CI log
   * - S1
     - If the reference buffer is still settling during the search, the outer taps are low, the search moves the thresholds inside the trim range, CAL_SAT stays low and the error stays until the next reset.
     - risks every linearity figure in the field
     - The case holds: the residual bench at ss_cold, nominal devices, with REFP and REFN at 85% of their span throughout the search, left comparator 14 at trim code 17 and a threshold of about 120 mV instead of 140 mV, far from codes 0 and 31. The datasheet's start-up sequence now requires REFP and REFN settled within the ladder's error budget, and CLK running, before RST_N is released.
     - datasheet start-up sequence (the run above was made by hand, outside CI)
   * - S2
     - No bench checked that DEC changes inside the window that the logic's input delays assume (0.1 to 1.0 ns after CLKD), so a hold miss at the fast corner would mix two samples in one code.
     - risks every code at the fast corner
     - The case held at the slow corners of the first cut: DEC changed up to 1.36 ns after CLKD at ss_cold and 1.13 ns at ss_hot (CI run of f5aef79). The ramp bench measures DEC from the CLKD edge of its own evaluation at every corner, earliest after full-scale steps and latest along the ramp, prints both and no code figure when either lies outside the window. The comparator's latch now drives DEC in two or three stages instead of three or four, and CLKD lags CLKA by a delay that grows at the slow corners, so the window holds at all four corners: 0.184 ns earliest at ff_cold, 0.813 ns latest at ss_cold (CI run of 190a941).
     - dec_early and dec_late rows of the ramp bench at every corner
   * - T1
     - The residual bench holds two comparators on the shared input, the whole converter fifteen. Near an outer threshold the other thirteen decide hard while the outer comparator still integrates, and their kicks on the shared input do not occur during the search, where each tap pair sees two comparators.
     - costs ENOB; risks model agreement
     - Fixed at its cause, see V2. With the neutralised pair the ramp's worst transition error at tt fell from 10.3 to 2.31 mV (``signoff sim signoff/albrix.toml ramp --corner tt`` on 976cdd4).
     - the project's own row transition_error on the ramp at every corner
   * - V1
     - The comparator kicks its own gates at each evaluation, and the calibration taps (2 kohm segments) give way more than the 200 ohm input, so each trim was set against a larger differential than conversion sees. Residuals sat 1.5 to 3.5 mV positive on average at a slow and a fast corner.
     - risks residual
     - The neutralised pair (XXP, XXN) makes the drains' common swing couple alike into both gates, so the self-kick no longer has a differential part that depends on the source impedance. The ladder is unchanged, so N_SETTLE stays. The residual bench prints the signed residual, and the project's own row residual_mean asks its mean over the 40 samples to lie within 1 mV at both slow corners. On the schematic four samples each gave means of +0.09 mV at ss_cold and +0.41 mV at ss_hot (doc/notes/ci_time.rst). With the extracted cmp_t140 the row is open: the drawn cell's incomplete reset at ss_cold leaves some samples without a figure (signoff/pending).
     - residual bench, rows residual and residual_mean
   * - V2
     - Near an outer transition the other fourteen comparators decide hard while the outer one integrates, and their drains fall together. With the old balance devices (both extra overlaps on GP) cmp_t140 turned that common-mode move of the input into a differential kick of its own gates.
     - costs ENOB; blocks model agreement
     - The shared-input bench separates the two parts. cmp_t140's threshold with the others deciding less its threshold with them held in reset was 4.86, 7.27 and 9.90 mV at ss_cold, tt and ff_cold with the old devices (6ea7208) and is -0.59, 0.53 and 1.88 mV with the neutralised pair (976cdd4), both from ``signoff sim signoff/albrix.toml shared_kick``. The rest of the ramp's outward push is V1's calibration offset.
     - shared_kick bench (run by hand, no row); the project's own row transition_error on the ramp at every corner
   * - W1
     - The model's tap term read the tap before the edge, about 3.5 mV away from the transistor threshold after the kick while the comparator integrates.
     - blocks model agreement
     - The model takes its calibration offset for each size from the model bench's block runs at each corner: the CALEN shift on 200 ohm plus the shift that the real ladder adds while the comparator integrates on its taps with its mirrored partner (model note). It measured 0.3 to 0.9 mV of ladder shift at tt, less than the 3.5 mV above, and the reason is not known yet. At the transistor run's trim codes the model's levels lie within 1.79 mV of the transistor ramp's at tt (model note, Agreement).
     - agreement bench, row model_agreement
   * - W2
     - The residual budget's 1.0 mV tap term was measured at 1.5 to 3.5 mV, so over 40 samples the row fails once the slow-corner mean passes about 3.3 mV.
     - blocks residual
     - Same fix as V1. The mean is now a row of its own.
     - residual bench, rows residual and residual_mean
   * - W3
     - The CPU plan's claims did not hold: one ramp run took about 37 minutes of one core, and CI took 82 to 93 minutes.
     - risks the 120-minute CI limit
     - Bench-side stimulus and search in Icarus, a ramp that spans only the transitions, a faster search start (doc/notes/ci_time.rst). The 30-minute aim stays open in signoff/pending.
     - CI log of run times
   * - W4
     - The trim step spans the whole 3 to 6 mV window over the corners, so the extra wiring of a drawn DP and DN takes ss_cold below 3 mV.
     - blocks trim_step_min on the extracted cell
     - Partly done. The undrawn comparators, cmp_t000 among them, now carry the drawn cmp_t140's extracted DP and DN wiring (9.3 fF each) in place of the 1 fF guess, and the trim and decision benches ran on the extracted cell at ss_cold and ff_cold first (cmp_t140 layout note). The spread is still 1.95 on the schematic (3.03 to 5.91 mV). It comes from the pair's overdrive and the varactors' inversion, which move together over the corners, and three changes in the comparator note (cascode length, long narrow units, both) cut it by a few percent only, so it stays open in signoff/pending with the trim rows that the extracted cell misses at the slow corners.
     - trim rows on the extracted cell
   * - W5
     - The logic alone draws about as much as the power limit, because the search's registers and their gated clock tree keep switching and the encoder has its own register of the fifteen decisions.
     - blocks the power limit in fact
     - The search, its DEC votes and its clock stop after calibration behind the kit's clock gate, and the search votes on the encoder's DEC register instead of a register of its own. The flow bench estimates 2.10 mW for the logic after calibration, from 3.05 mW on the first landing's logic, against the 1.0 mW goal (``signoff sim signoff/albrix.toml flow`` on main after the merge of branch logic, logic note).
     - flow bench (power figure); pending row logic_power
   * - W6
     - The encoder path from DEC to CODE had no timing budget and misses setup at the slow Liberty.
     - blocks flow_setup
     - The encoder straight from DEC into CODE missed by 0.88 ns at the slow corner, because the flow puts 0.77 ns of hold delay on each DEC input for the fast corner. DEC is registered first (CODE_LATENCY 2), as the Operation section allows, and the encoder path now closes. The search's enables come from flops. The remaining miss, -0.122 ns, is the CODE output behind the clock tree's delay padding (logic note, Closing the flow on the reworked logic).
     - flow bench (setup slack); pending row albrix:spec:flow_setup
   * - W7
     - An unsynchronised reset release can leave CALEN low for the whole search.
     - blocks start-up
     - rst_n is released through a two-flop synchroniser on CLKD, and CALEN and LADEN come from one state flop in a Gray-coded state. The reset tree's skew itself cannot show in register-transfer simulation, so the logic bench covers the sequence and the flow covers the recovery and removal checks.
     - logic bench (release at nine phases of CLKD and seven resets in mid-run), flow bench (asynchronous group, 0.52 ns recovery slack at the slow corner)
   * - W8
     - A shorter pipeline shifts the ramp's transition levels without an error.
     - risks transition_error and model_agreement
     - The latency is CODE_LATENCY in rtl/albrix_pkg.sv. benches/stimulus.py reads it, every post script and the logic bench use it, and the encoder refuses to elaborate with another value. The ramp post script refuses a record whose full-scale steps do not read codes 15 and 0.
     - tests/test_code_latency.py (a step through the RTL), tests/test_post_scripts.py (latency off by one either way), logic bench (every code after CAL_DONE)
   * - X1
     - Trim codes found at -20 C and held at 85 C lose codes 0 and 15 at the slow corner, and a 45 % clock duty cycle fails 2 mV decisions there.
     - risks use in a system
     - The datasheet asks for a new calibration after a temperature change and a 50 % duty cycle.
     - datasheet, Start-up sequence and Operating conditions
   * - X2
     - On the converter's CLKA edge the drawn cmp_t140 took 0.805 ns at ss_cold at its searched code.
     - blocks decision_time
     - Tails carry about 11 uA a unit.
     - decision bench on CLKA at the searched codes
   * - X3
     - At -160 mV the wide gate takes most channel charge: 4.05 mV kick at ff_cold.
     - blocks kickback
     - Open. A wider XMD cured it but cost the residual mean 0.55 mV.
     - kickback bench; pending row
