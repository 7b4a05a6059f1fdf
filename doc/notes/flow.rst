Flow of albrix_logic
====================

albrix_logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under ``$FLOW_HOME``, platform ihp-sg13g2) from the SystemVerilog in rtl/ to a routed database and a GDS. The configuration is flow/config.mk, the constraints flow/albrix_logic.sdc, and ``flow/run.sh [WORK_DIR]`` (or ``make flow``) runs it into build/flow on two cores. The file list is every .sv file in rtl/ except the d_cosim wrapper, read by Yosys's built-in read_slang, with albrix_logic as the top, so the reworked logic will go through unchanged.

The flow times and repairs the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty files together (CORNERS = slow fast) with a hold margin of 50 ps. The kit-specific settings follow ``signoff help closing``:

- Tracks on the cells' grid (0.48 um across, 0.42 um up on Metal1 to Metal5, flow/make_tracks.tcl) and a global-routing layer adjustment of 0.3 (flow/fastroute.tcl).
- CTS_CLUSTER_SIZE of 8 for Liberty's fanout limit, and CTS_BUF_DISTANCE of 100 um.
- Timing repair after the clock tree runs in flow/post_cts.tcl instead of the stock step, which sets ``::clock_tree_built``, reads the SDC again, repairs and legalises.
- Fill cells without decaps.

Constraints
-----------

===========  ====================================================  =====================================
Ports        Constraint                                            Reason
===========  ====================================================  =====================================
clk (CLKD)   period 2.0 ns, uncertainty 0.10 ns setup and 0.05 ns  500 MS/s
             hold, transition 0.10 ns
dec[14:0]    input delay 0.1 ns min and 1.0 ns max                 the DEC window of the architecture
rst_n        max delay 2.0 ns without clock latency, no hold or    released at any phase, synchronised
             removal check                                         inside the logic
outputs      output delay 0.0 ns min and 0.5 ns max, 10 fF         taken at the next CLKD edge
all paths    derate 0.95 early and 1.05 late, cells and nets       on-chip variation
===========  ====================================================  =====================================

The DEC window was measured against CLKD at the logic's clk pin (DEC timing note), so the input delays count from the port and the clock tree's latency is not added to them. The tree reaches the registers 0.4 ns after the port at the fast corner and 0.9 ns at the slow one, so the flow must delay every DEC input for hold at the fast corner, which costs setup at the slow corner and power (below).

Note that OpenROAD's write_sdc writes the four derates back as ``set_timing_derate -early 0.95`` and ``-late 1.05`` without a delay type, so from the floorplan on they also scale the Liberty setup and hold times. That is slightly more pessimistic than the SDC asks for, and the flow bench times what the flow wrote.

Flow bench
----------

The bench ``flow`` in signoff/albrix.toml is a command bench with no corner (benches/flow_bench.py). It runs the whole flow into its own run folder, then:

#. simulates the routed netlist (6_final.v with the kit's cell models, zero delay) in Icarus with benches/flow_activity.sv. That testbench lets albrix_logic calibrate against stand-in comparators, then drives DEC from an ideal 4-bit quantiser of the specification's tone (238.28125 MHz, 155 mV amplitude, 500 MS/s) and writes a VCD of the 128 cycles that start at CAL_DONE. About two thirds of the DEC bits flip each cycle (0.65 on the RTL run).
#. reads the routed database, the flow's final SDC and its extracted parasitics in OpenROAD with both Liberty corners (flow/timing.tcl), and prints the worst setup and hold slack over both corners, with each corner's figures on a line of its own.
#. adds the routing violations left by the detailed router (``detailedroute__route__drc_errors`` of the route step) to the antenna violations of check_antennas on the final database.
#. reads the derates from the final SDC and prints the smallest of the four (early and late, cell and net delays), so a derate that the flow dropped shows as 0.
#. reads the VCD onto the routed netlist at the typical Liberty (flow/power.tcl) and prints report_power's total as ``power_estimate_mw``. The run stops with an error if any pin is left without an activity from the VCD, because default activities say nothing about this logic.

The VCD must come from the netlist rather than the RTL. The flow flattens the design, so the RTL's hierarchical names match only the ports, and OpenSTA then propagates activities through the registers by its own rules. ``make bench-test`` runs the same testbench on the RTL, where it must calibrate, see all sixteen codes and give no unknown output.

Results
-------

The figures below come from ``signoff sim signoff/albrix.toml flow --out build/signoff/flow_final`` on commit b6c3f43, with two cores. The same command on d3be8c2, whose flow files differ only in layout (run folder build/signoff/flow_last), gave the same figures and the same databases.

==========================================  ==============  ===================  =================
Figure                                      Value           Row                  Verdict
==========================================  ==============  ===================  =================
setup_slack_ns (worst of slow and fast)     -0.067 ns       flow_setup, >= 0     missed
hold_slack_ns (worst of slow and fast)      0.077 ns        flow_hold, >= 0      met
violations (routing 0, antenna 0)           0               flow_violations, 0   met
derate_pct                                  5.0 %           flow_derate, >= 5    met
power_estimate_mw (typical Liberty)         3.045 mW        goal of 1.0 mW       three times over
==========================================  ==============  ===================  =================

By corner, the setup slack is -0.067 ns at the slow corner and 0.599 ns at the fast one, and the hold slack 0.252 ns at the slow corner and 0.077 ns at the fast one. flow/run.sh took 270 s, 174 s of them in detailed routing. The core is 26,761 um2, and the same run's ORFS report gives the same worst setup (-0.067 ns) and hold (0.077 ns) slack. The testbench saw all sixteen codes in the record and no unknown output.

The power splits as follows by instance (report_power -instances on the same run's netlist, VCD and parasitics, grouped by name):

===================================================  =====  ========
Instances                                            Count  Power
===================================================  =====  ========
Clock tree, with the clock gate                      69     0.867 mW
DEC sample registers (u_encoder.dec_sample)          15     0.650 mW
Corrected thermometer registers (u_encoder.therm_q)  15     0.634 mW
Other gates (encoder logic, repair buffers)                 0.267 mW
Hold buffers, two on each DEC input, one elsewhere   31     0.233 mW
CODE registers                                       4      0.175 mW
CAL_DONE delay and register                          4      0.127 mW
Port buffers                                         99     0.084 mW
Search registers, behind the stopped clock gate      121    0.008 mW
===================================================  =====  ========

Failures
--------

Setup misses by 0.067 ns at the slow corner. The worst paths are trim outputs (trim[69], trim[59], trim[64]), which leave 0.945 ns after the clock edge at the port because the tree is that long, and then need 0.33 ns of clock-to-output and a port buffer against a required time of 1.4 ns. A report_checks session on the same database lists behind them paths inside the search from its counter to the trim registers (u_search.trim[52] at -0.06 ns), and the system outputs cal_sat (-0.03 ns) and code[3] (-0.01 ns). The tree is deep because 119 of the 157 registers sit behind the clock gate and the flow balances the ungated branch to them (five delay buffers). The first cut, on commit 3e3e26a (same command, run folder build/signoff/flow_sim2) with a sparser floorplan (35% utilisation) and rst_n timed like DEC, missed by 0.139 ns. There the reset reached every register through a 0.86 ns hold delay, which the removal check at the fast corner asked for and the recovery check at the slow corner could not afford. The reset is now bounded as the asynchronous input it is, which the logic's synchroniser (design review, finding W7) must make true, since today's RTL releases every register straight from rst_n.

The power is 3.0 mW against the 1.0 mW goal, which is what design review finding W5 expected of this logic with its gated registers stopped. The 38 registers that run after calibration, each about 40 uW, make 1.6 mW and their tree 0.87 mW. The rework (the encoder on DEC into the 4-bit CODE register) removes the thirty sample and thermometer registers, most of the 1.28 mW they draw and part of the tree. The two hold buffers on each DEC input (0.23 mW) are the price of a long tree against a DEC that may change 0.1 ns after CLKD, so a shallower tree would save them too.

The rows flow_hold, flow_violations and flow_derate hold. flow_setup does not, and the power is three times the 1.0 mW goal. The deep gated tree and the search's long paths belong to the first landing's logic, which is being reworked, and the logic was not tuned here. The 0.5 ns output delay is the flow's own choice. The trims could take a looser one, because the search waits two cycles after each change, but no constraint was eased to meet the row.

Notes
-----

- The whole flow takes about four minutes on two cores, most of it in detailed routing.
- The flow extracts with the platform's single set of RCX rules for both corners. It has no separate maximum and minimum RC.
