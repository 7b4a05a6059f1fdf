* albrix_logic through d_cosim with stand-in comparators

.param vdd=1.2

* clock, reset and input
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vrst rst_n 0 pwl(0 0 10.2n 0 10.25n {vdd})
vin vin 0 pwl(0 -0.17 120n -0.17 184n 0.17)

abridge_in [clk rst_n] [clk_d rst_n_d] bridge_in
.model bridge_in adc_bridge (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* logic, run from the project root after make rtl-cosim
alogic [dec_14 dec_13 dec_12 dec_11 dec_10 dec_9 dec_8 dec_7 dec_6 dec_5 dec_4 dec_3 dec_2 dec_1 dec_0 rst_n_d clk_d]
+ [code_3_d code_2_d code_1_d code_0_d cal_sat_d cal_done_d ladder_en_d cal_en_d trim_14_4_d trim_14_3_d trim_14_2_d trim_14_1_d trim_14_0_d trim_13_4_d trim_13_3_d trim_13_2_d trim_13_1_d trim_13_0_d trim_12_4_d trim_12_3_d trim_12_2_d trim_12_1_d trim_12_0_d trim_11_4_d trim_11_3_d trim_11_2_d trim_11_1_d trim_11_0_d trim_10_4_d trim_10_3_d trim_10_2_d trim_10_1_d trim_10_0_d trim_9_4_d trim_9_3_d trim_9_2_d trim_9_1_d trim_9_0_d trim_8_4_d trim_8_3_d trim_8_2_d trim_8_1_d trim_8_0_d trim_7_4_d trim_7_3_d trim_7_2_d trim_7_1_d trim_7_0_d trim_6_4_d trim_6_3_d trim_6_2_d trim_6_1_d trim_6_0_d trim_5_4_d trim_5_3_d trim_5_2_d trim_5_1_d trim_5_0_d trim_4_4_d trim_4_3_d trim_4_2_d trim_4_1_d trim_4_0_d trim_3_4_d trim_3_3_d trim_3_2_d trim_3_1_d trim_3_0_d trim_2_4_d trim_2_3_d trim_2_2_d trim_2_1_d trim_2_0_d trim_1_4_d trim_1_3_d trim_1_2_d trim_1_1_d trim_1_0_d trim_0_4_d trim_0_3_d trim_0_2_d trim_0_1_d trim_0_0_d] albrix_cosim
.model albrix_cosim d_cosim simulation="ivlng" sim_args=["build/rtl/albrix_cosim.vvp"] delay=10p

abridge_out [code_3_d code_2_d code_1_d code_0_d cal_sat_d cal_done_d ladder_en_d cal_en_d]
+ [code_3 code_2 code_1 code_0 cal_sat cal_done ladder_en cal_en] bridge_out
abridge_trim [trim_14_4_d trim_14_3_d trim_14_2_d trim_14_1_d trim_14_0_d trim_13_4_d trim_13_3_d trim_13_2_d trim_13_1_d trim_13_0_d trim_12_4_d trim_12_3_d trim_12_2_d trim_12_1_d trim_12_0_d trim_11_4_d trim_11_3_d trim_11_2_d trim_11_1_d trim_11_0_d trim_10_4_d trim_10_3_d trim_10_2_d trim_10_1_d trim_10_0_d trim_9_4_d trim_9_3_d trim_9_2_d trim_9_1_d trim_9_0_d trim_8_4_d trim_8_3_d trim_8_2_d trim_8_1_d trim_8_0_d trim_7_4_d trim_7_3_d trim_7_2_d trim_7_1_d trim_7_0_d trim_6_4_d trim_6_3_d trim_6_2_d trim_6_1_d trim_6_0_d trim_5_4_d trim_5_3_d trim_5_2_d trim_5_1_d trim_5_0_d trim_4_4_d trim_4_3_d trim_4_2_d trim_4_1_d trim_4_0_d trim_3_4_d trim_3_3_d trim_3_2_d trim_3_1_d trim_3_0_d trim_2_4_d trim_2_3_d trim_2_2_d trim_2_1_d trim_2_0_d trim_1_4_d trim_1_3_d trim_1_2_d trim_1_1_d trim_1_0_d trim_0_4_d trim_0_3_d trim_0_2_d trim_0_1_d trim_0_0_d]
+ [trim_14_4 trim_14_3 trim_14_2 trim_14_1 trim_14_0 trim_13_4 trim_13_3 trim_13_2 trim_13_1 trim_13_0 trim_12_4 trim_12_3 trim_12_2 trim_12_1 trim_12_0 trim_11_4 trim_11_3 trim_11_2 trim_11_1 trim_11_0 trim_10_4 trim_10_3 trim_10_2 trim_10_1 trim_10_0 trim_9_4 trim_9_3 trim_9_2 trim_9_1 trim_9_0 trim_8_4 trim_8_3 trim_8_2 trim_8_1 trim_8_0 trim_7_4 trim_7_3 trim_7_2 trim_7_1 trim_7_0 trim_6_4 trim_6_3 trim_6_2 trim_6_1 trim_6_0 trim_5_4 trim_5_3 trim_5_2 trim_5_1 trim_5_0 trim_4_4 trim_4_3 trim_4_2 trim_4_1 trim_4_0 trim_3_4 trim_3_3 trim_3_2 trim_3_1 trim_3_0 trim_2_4 trim_2_3 trim_2_2 trim_2_1 trim_2_0 trim_1_4 trim_1_3 trim_1_2 trim_1_1 trim_1_0 trim_0_4 trim_0_3 trim_0_2 trim_0_1 trim_0_0] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

* stand-in comparators
* Each threshold sits at a fixed trim code while cal_en is high, and at
* (i - 7) x 20 mV of vin after it. A flop clocked by clk holds the decision,
* with 600 ps from the edge to DEC.
btrim_0 trim_code_0 0 v=(16*v(trim_0_4)+8*v(trim_0_3)+4*v(trim_0_2)+2*v(trim_0_1)+1*v(trim_0_0))/{vdd}
btrim_1 trim_code_1 0 v=(16*v(trim_1_4)+8*v(trim_1_3)+4*v(trim_1_2)+2*v(trim_1_1)+1*v(trim_1_0))/{vdd}
btrim_2 trim_code_2 0 v=(16*v(trim_2_4)+8*v(trim_2_3)+4*v(trim_2_2)+2*v(trim_2_1)+1*v(trim_2_0))/{vdd}
btrim_3 trim_code_3 0 v=(16*v(trim_3_4)+8*v(trim_3_3)+4*v(trim_3_2)+2*v(trim_3_1)+1*v(trim_3_0))/{vdd}
btrim_4 trim_code_4 0 v=(16*v(trim_4_4)+8*v(trim_4_3)+4*v(trim_4_2)+2*v(trim_4_1)+1*v(trim_4_0))/{vdd}
btrim_5 trim_code_5 0 v=(16*v(trim_5_4)+8*v(trim_5_3)+4*v(trim_5_2)+2*v(trim_5_1)+1*v(trim_5_0))/{vdd}
btrim_6 trim_code_6 0 v=(16*v(trim_6_4)+8*v(trim_6_3)+4*v(trim_6_2)+2*v(trim_6_1)+1*v(trim_6_0))/{vdd}
btrim_7 trim_code_7 0 v=(16*v(trim_7_4)+8*v(trim_7_3)+4*v(trim_7_2)+2*v(trim_7_1)+1*v(trim_7_0))/{vdd}
btrim_8 trim_code_8 0 v=(16*v(trim_8_4)+8*v(trim_8_3)+4*v(trim_8_2)+2*v(trim_8_1)+1*v(trim_8_0))/{vdd}
btrim_9 trim_code_9 0 v=(16*v(trim_9_4)+8*v(trim_9_3)+4*v(trim_9_2)+2*v(trim_9_1)+1*v(trim_9_0))/{vdd}
btrim_10 trim_code_10 0 v=(16*v(trim_10_4)+8*v(trim_10_3)+4*v(trim_10_2)+2*v(trim_10_1)+1*v(trim_10_0))/{vdd}
btrim_11 trim_code_11 0 v=(16*v(trim_11_4)+8*v(trim_11_3)+4*v(trim_11_2)+2*v(trim_11_1)+1*v(trim_11_0))/{vdd}
btrim_12 trim_code_12 0 v=(16*v(trim_12_4)+8*v(trim_12_3)+4*v(trim_12_2)+2*v(trim_12_1)+1*v(trim_12_0))/{vdd}
btrim_13 trim_code_13 0 v=(16*v(trim_13_4)+8*v(trim_13_3)+4*v(trim_13_2)+2*v(trim_13_1)+1*v(trim_13_0))/{vdd}
btrim_14 trim_code_14 0 v=(16*v(trim_14_4)+8*v(trim_14_3)+4*v(trim_14_2)+2*v(trim_14_1)+1*v(trim_14_0))/{vdd}
bcmp_0 cmp_0 0 v={vdd}*(v(cal_en)/{vdd}*u(3.2-v(trim_code_0))+(1-v(cal_en)/{vdd})*u(-v(vin)-0.14))
bcmp_1 cmp_1 0 v={vdd}*(v(cal_en)/{vdd}*u(5.4-v(trim_code_1))+(1-v(cal_en)/{vdd})*u(-v(vin)-0.12))
bcmp_2 cmp_2 0 v={vdd}*(v(cal_en)/{vdd}*u(7.6-v(trim_code_2))+(1-v(cal_en)/{vdd})*u(-v(vin)-0.10))
bcmp_3 cmp_3 0 v={vdd}*(v(cal_en)/{vdd}*u(9.8-v(trim_code_3))+(1-v(cal_en)/{vdd})*u(-v(vin)-0.08))
bcmp_4 cmp_4 0 v={vdd}*(v(cal_en)/{vdd}*u(12.1-v(trim_code_4))+(1-v(cal_en)/{vdd})*u(-v(vin)-0.06))
bcmp_5 cmp_5 0 v={vdd}*(v(cal_en)/{vdd}*u(14.3-v(trim_code_5))+(1-v(cal_en)/{vdd})*u(-v(vin)-0.04))
bcmp_6 cmp_6 0 v={vdd}*(v(cal_en)/{vdd}*u(15.7-v(trim_code_6))+(1-v(cal_en)/{vdd})*u(-v(vin)-0.02))
bcmp_7 cmp_7 0 v={vdd}*(v(cal_en)/{vdd}*u(16.5-v(trim_code_7))+(1-v(cal_en)/{vdd})*u(v(vin)-0.00))
bcmp_8 cmp_8 0 v={vdd}*(v(cal_en)/{vdd}*u(17.3-v(trim_code_8))+(1-v(cal_en)/{vdd})*u(v(vin)-0.02))
bcmp_9 cmp_9 0 v={vdd}*(v(cal_en)/{vdd}*u(19.6-v(trim_code_9))+(1-v(cal_en)/{vdd})*u(v(vin)-0.04))
bcmp_10 cmp_10 0 v={vdd}*(v(cal_en)/{vdd}*u(21.8-v(trim_code_10))+(1-v(cal_en)/{vdd})*u(v(vin)-0.06))
bcmp_11 cmp_11 0 v={vdd}*(v(cal_en)/{vdd}*u(23.9-v(trim_code_11))+(1-v(cal_en)/{vdd})*u(v(vin)-0.08))
bcmp_12 cmp_12 0 v={vdd}*(v(cal_en)/{vdd}*u(26.2-v(trim_code_12))+(1-v(cal_en)/{vdd})*u(v(vin)-0.10))
bcmp_13 cmp_13 0 v={vdd}*(v(cal_en)/{vdd}*u(28.4-v(trim_code_13))+(1-v(cal_en)/{vdd})*u(v(vin)-0.12))
bcmp_14 cmp_14 0 v={vdd}*(v(cal_en)/{vdd}*u(30.6-v(trim_code_14))+(1-v(cal_en)/{vdd})*u(v(vin)-0.14))

abridge_cmp [cmp_0 cmp_1 cmp_2 cmp_3 cmp_4 cmp_5 cmp_6 cmp_7 cmp_8 cmp_9 cmp_10 cmp_11 cmp_12 cmp_13 cmp_14]
+ [cmp_0_d cmp_1_d cmp_2_d cmp_3_d cmp_4_d cmp_5_d cmp_6_d cmp_7_d cmp_8_d cmp_9_d cmp_10_d cmp_11_d cmp_12_d cmp_13_d cmp_14_d] bridge_in
aff_0 cmp_0_d clk_d zero_d zero_d dec_0 dec_0_b latch_stand_in
aff_1 cmp_1_d clk_d zero_d zero_d dec_1 dec_1_b latch_stand_in
aff_2 cmp_2_d clk_d zero_d zero_d dec_2 dec_2_b latch_stand_in
aff_3 cmp_3_d clk_d zero_d zero_d dec_3 dec_3_b latch_stand_in
aff_4 cmp_4_d clk_d zero_d zero_d dec_4 dec_4_b latch_stand_in
aff_5 cmp_5_d clk_d zero_d zero_d dec_5 dec_5_b latch_stand_in
aff_6 cmp_6_d clk_d zero_d zero_d dec_6 dec_6_b latch_stand_in
aff_7 cmp_7_d clk_d zero_d zero_d dec_7 dec_7_b latch_stand_in
aff_8 cmp_8_d clk_d zero_d zero_d dec_8 dec_8_b latch_stand_in
aff_9 cmp_9_d clk_d zero_d zero_d dec_9 dec_9_b latch_stand_in
aff_10 cmp_10_d clk_d zero_d zero_d dec_10 dec_10_b latch_stand_in
aff_11 cmp_11_d clk_d zero_d zero_d dec_11 dec_11_b latch_stand_in
aff_12 cmp_12_d clk_d zero_d zero_d dec_12 dec_12_b latch_stand_in
aff_13 cmp_13_d clk_d zero_d zero_d dec_13 dec_13_b latch_stand_in
aff_14 cmp_14_d clk_d zero_d zero_d dec_14 dec_14_b latch_stand_in
.model latch_stand_in d_dff (clk_delay=600p set_delay=600p reset_delay=600p
+ rise_delay=1p fall_delay=1p ic=0)
azero zero_d pulldown_stand_in
.model pulldown_stand_in d_pulldown (load=0)

.control
set num_threads=1
tran 20p 190n

meas tran cal_en_rise when v(cal_en)=0.6 rise=1
meas tran cal_en_fall when v(cal_en)=0.6 fall=1
meas tran cal_done_rise when v(cal_done)=0.6 rise=1
let cal_cycles = (cal_en_fall - cal_en_rise) / 2n
let done_cycles = (cal_done_rise - cal_en_fall) / 2n
echo "cal_en_cycles = $&cal_cycles"
echo "cal_done_after_cal_en_cycles = $&done_cycles"
meas tran final_ladder_en find v(ladder_en) at=185n
meas tran final_cal_sat find v(cal_sat) at=185n
echo "ladder_en = $&final_ladder_en"
echo "cal_sat = $&final_cal_sat"

meas tran final_trim_0 find v(trim_code_0) at=185n
echo "trim_0 = $&final_trim_0"
meas tran final_trim_1 find v(trim_code_1) at=185n
echo "trim_1 = $&final_trim_1"
meas tran final_trim_2 find v(trim_code_2) at=185n
echo "trim_2 = $&final_trim_2"
meas tran final_trim_3 find v(trim_code_3) at=185n
echo "trim_3 = $&final_trim_3"
meas tran final_trim_4 find v(trim_code_4) at=185n
echo "trim_4 = $&final_trim_4"
meas tran final_trim_5 find v(trim_code_5) at=185n
echo "trim_5 = $&final_trim_5"
meas tran final_trim_6 find v(trim_code_6) at=185n
echo "trim_6 = $&final_trim_6"
meas tran final_trim_7 find v(trim_code_7) at=185n
echo "trim_7 = $&final_trim_7"
meas tran final_trim_8 find v(trim_code_8) at=185n
echo "trim_8 = $&final_trim_8"
meas tran final_trim_9 find v(trim_code_9) at=185n
echo "trim_9 = $&final_trim_9"
meas tran final_trim_10 find v(trim_code_10) at=185n
echo "trim_10 = $&final_trim_10"
meas tran final_trim_11 find v(trim_code_11) at=185n
echo "trim_11 = $&final_trim_11"
meas tran final_trim_12 find v(trim_code_12) at=185n
echo "trim_12 = $&final_trim_12"
meas tran final_trim_13 find v(trim_code_13) at=185n
echo "trim_13 = $&final_trim_13"
meas tran final_trim_14 find v(trim_code_14) at=185n
echo "trim_14 = $&final_trim_14"

* codes on the ramp, one a 4 ns step of vin
let code = (8*v(code_3)+4*v(code_2)+2*v(code_1)+v(code_0))/1.2
meas tran ramp_code_0 find code at=126.5n
echo "code_at_126.5ns = $&ramp_code_0"
meas tran ramp_code_1 find code at=142.5n
echo "code_at_142.5ns = $&ramp_code_1"
meas tran ramp_code_2 find code at=150.5n
echo "code_at_150.5ns = $&ramp_code_2"
meas tran ramp_code_3 find code at=158.5n
echo "code_at_158.5ns = $&ramp_code_3"
meas tran ramp_code_4 find code at=174.5n
echo "code_at_174.5ns = $&ramp_code_4"
meas tran ramp_code_5 find code at=188.5n
echo "code_at_188.5ns = $&ramp_code_5"
.endc

.end
