* clock_buffer: tapered inverter chains for the comparators (CLKA) and the logic (CLKD)

.subckt clock_buffer CLK CLKA CLKD VDD VSS
*.PININFO CLK:I CLKA:O CLKD:O VDD:B VSS:B

* shared input stage, small to keep the load on the system clock low
XA1N clk_b CLK VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1
XA1P clk_b CLK VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=1
XW1 clk_b VSS cparasitic c=2f

* comparator branch, taper about 2.5 into 0.3 pF
* The last stage is the smallest that keeps the 20-80% edge under 60 ps at
* ss_hot, because its gate capacitance sets most of the power above the load.
XA2N a2 clk_b VSS VSS sg13_lv_nmos w=3.4u l=0.13u ng=1
XA2P a2 clk_b VDD VDD sg13_lv_pmos w=6.8u l=0.13u ng=3
XW2 a2 VSS cparasitic c=2f
XA3N a3 a2 VSS VSS sg13_lv_nmos w=8.5u l=0.13u ng=4
XA3P a3 a2 VDD VDD sg13_lv_pmos w=17u l=0.13u ng=8
XW3 a3 VSS cparasitic c=3f
XA4N CLKA a3 VSS VSS sg13_lv_nmos w=23u l=0.13u ng=11
XA4P CLKA a3 VDD VDD sg13_lv_pmos w=46u l=0.13u ng=23

* logic branch
* CLKD is taken after CLKA's third stage through three more inverters, two of
* them slowed by a gate load, so that it lags CLKA by a delay that follows the
* corner: DEC must change between 0.1 ns (fast decisions, ff_cold) and 1.0 ns
* (2 mV decisions, ss_cold) after CLKD.
XD1N d1 a3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small: its gate adds little to stage 4's input
XD1P d1 a3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD1C VSS d1 VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 $ gate load that sets the lag
XD2N d2 d1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2P d2 d1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD2C VSS d2 VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
XW4 d1 VSS cparasitic c=1f
XW5 d2 VSS cparasitic c=1f
XD3N CLKD d2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the logic's clock pin and its wire
XD3P CLKD d2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

.ends clock_buffer
