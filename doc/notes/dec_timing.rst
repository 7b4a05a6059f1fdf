DEC timing against the logic clock
==================================

The logic samples DEC on the rising edge of CLKD, and its flow will constrain DEC with an input delay between 0.1 and 1.0 ns. The ramp bench measures every DEC change from the CLKD edge of the evaluation that made it: the earliest after six full-scale steps, the latest along the ramp. It prints both figures at every corner, and no code figure when either lies outside that window. A change belongs to the last CLKA edge before it, and its CLKD edge is the one nearest that CLKA edge, so a DEC that changed before its CLKD edge would show as a negative delay and fail the earliest row, not pass as a late one.

The latest figure is taken over every change on the ramp. Each transition of a 2 mV-a-conversion ramp leaves its comparator an overdrive somewhere between 0 and 2 mV, so this figure includes decisions slower than the 2 mV ones and bounds them from above. At ss_cold the decision slows by about 0.1 ns for each factor of e below 2 mV (decision bench's cmp_t140 at 2, 0.5 and 0.2 mV, a scratch run), so a ramp whose smallest overdrive is 0.02 mV adds about 0.45 ns to its 2 mV figure.

First cut: late at the slow corners
-----------------------------------

In the CI run of commit f5aef79 the window held at tt (0.55 to 0.82 ns) and ff_cold (0.43 to 0.64 ns) but not at the slow corners: DEC changed up to 1.36 ns after CLKD at ss_cold and 1.13 ns at ss_hot. The codes were fine there, so the fault was the timing, not the decisions.

Cause: three delays added up at the slow corners. The decision itself (0.66 ns at 2 mV at ss_cold), four gate stages from a falling StrongARM output to a falling DEC (two inverters and two NAND gates of the SR latch, 0.27 ns at ss_cold), and a lead of 0.12 ns by which CLKD came ahead of CLKA.

Fix:

- The comparator's SR latch now drives DEC straight from the inverters, with a weak keeper: two stages to pull DEC down and three to pull it up. At ss_cold and 2 mV, DEC follows the StrongARM split by 0.14 and 0.16 ns instead of 0.27 and 0.21 ns (decision bench records).
- CLKD now lags CLKA. It is taken from the input of CLKA's last stage through three small inverters, two of them loaded, so the lag is a delay of the same kind of inverters: 0.26 ns at ss_cold, where DEC is late, and 0.13 ns at ff_cold, where it is early (clock bench).

With both, development runs of the ramp bench at the four corners (schematic, configurations under build/dev with the project's cells and options) gave:

=========  ==============  =============  =====  =========
Corner     dec_early_ns    dec_late_ns    codes  reversals
=========  ==============  =============  =====  =========
tt         0.196           0.544          16     0
ss_cold    0.237           0.813          16     0
ss_hot     0.235           0.609          16     0
ff_cold    0.184           0.463          16     0
=========  ==============  =============  =====  =========

The CI run of 190a941 gave the same figures at every corner (README.md).

A window check that hid its own figures
---------------------------------------

The first version of the ramp post script stopped with an error when DEC left the window, after printing the two window figures. signoff takes no figure from a post script that exits with an error, so at ss_cold and ss_hot the dec_early row, which held there, had no value at all, and it was not on the pending list. The CI run of the submitted commit c73380b failed, most likely on this; the part of its log that could be read here shows only that `make signoff` failed. The post script now prints the window figures and, outside the window, a line saying that no code figure follows, and ends normally, so the window rows are judged at every corner and only the code rows go without a figure.
