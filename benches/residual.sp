* Albrix residual: comparator 14 after the start-up search, through the shared 200 ohm input

.include benches/tail_load.spice
.include benches/adc_harness.spice
.include benches/adc_sources.spice
.include benches/residual_stimulus.spice

XPAIR inp inn refp refn ibias clk rst_n cal_done cal_sat clka clkd dec14
+ trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 avdd dvdd 0 albrix_pair

* reltol 1e-3, as in the sine bench
.option reltol=1e-3
.model albrix_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/albrix_cosim.vvp"] delay=10p

.control
save v(clka) v(dec14) v(cal_done) v(cal_sat) v(trim14_0) v(trim14_1) v(trim14_2) v(trim14_3) v(trim14_4)
tran 20p 262n
wrdata residual.txt v(clka) v(dec14) v(cal_done) v(cal_sat) v(trim14_0) v(trim14_1) v(trim14_2) v(trim14_3) v(trim14_4)
.endc
.end
