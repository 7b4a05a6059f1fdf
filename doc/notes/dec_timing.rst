DEC timing at the slow corners
==============================

The logic samples DEC on the rising edge of CLKD, and its flow will constrain DEC with an input delay between 0.1 and 1.0 ns. The ramp bench measures every DEC change against the CLKD edge before it, after six full-scale steps (earliest) and along the ramp (latest), and prints no code figure when either lies outside that window.

In the CI run of commit f5aef79 the window held at tt (0.55 to 0.82 ns) and ff_cold (0.43 to 0.64 ns) but not at the slow corners: DEC changed up to 1.36 ns after CLKD at ss_cold and 1.13 ns at ss_hot, and 10 of the 25 changes on the ramp came later than 1.0 ns at each of them. The codes are fine there (read by hand from the same records: 16 codes and no reversal at both), so the fault is the timing, not the decisions.

The cause is the sum of three delays at the slow corners: the decision itself (0.67 ns at 2 mV overdrive at ss_cold in the decision bench, and more at the smaller overdrives that a 2 mV ramp step leaves at each transition), the two inverters and the NAND latch between the StrongARM outputs and DEC, and about 0.12 ns by which CLKD leads CLKA. The next cut has to take DEC off the StrongARM outputs with less delay (one stage a side into the latch) and bring CLKD closer to CLKA, keeping the 0.1 ns lower bound at ff_cold. Note that the ramp's latest figure includes overdrives below 2 mV, so it is a harder test than a single 2 mV step.
