* albrix_system: albrix_adc with albrix_logic in d_cosim, as the benches drive it
* Typed out by benches/adc_harness.py; edit the script, not this file.
* The deck defines the models albrix_cosim, logic_in, logic_out, logic_out_inverted, logic_zero and stimulus_out.
* albrix_cosim is the bench's own vvp: the logic and the bench's test equipment,
* whose DAC code and end of record come out on LEVEL0..LEVEL11 and FINISHED.

.subckt albrix_system INP INN REFP REFN IBIAS CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CAL_DONE CAL_SAT CLKD
+ DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14
+ LEVEL0 LEVEL1 LEVEL2 LEVEL3 LEVEL4 LEVEL5 LEVEL6 LEVEL7 LEVEL8 LEVEL9 LEVEL10 LEVEL11 FINISHED AVDD DVDD VSS

* converter
* No node here is named after a parameter: ngspice replaces such a node by the
* parameter's value on a long instance line, which cut the supply of XADC.
XADC INP INN REFP REFN IBIAS CLK CALEN LADEN TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 TRIM8_0 TRIM8_1 TRIM8_2 TRIM8_3 TRIM8_4 TRIM9_0 TRIM9_1 TRIM9_2 TRIM9_3 TRIM9_4 TRIM10_0 TRIM10_1 TRIM10_2 TRIM10_3 TRIM10_4 TRIM11_0 TRIM11_1 TRIM11_2 TRIM11_3 TRIM11_4 TRIM12_0 TRIM12_1 TRIM12_2 TRIM12_3 TRIM12_4 TRIM13_0 TRIM13_1 TRIM13_2 TRIM13_3 TRIM13_4 TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3 TRIM14_4
+ DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14 CLKD AVDD VSS albrix_adc

* logic input pins
* The flow buffers every port, so each DEC sees a buffer input and CLKD a clock root buffer.
XLD0 dec_pin0 DEC0 DVDD VSS sg13g2_buf_1
XLD1 dec_pin1 DEC1 DVDD VSS sg13g2_buf_1
XLD2 dec_pin2 DEC2 DVDD VSS sg13g2_buf_1
XLD3 dec_pin3 DEC3 DVDD VSS sg13g2_buf_1
XLD4 dec_pin4 DEC4 DVDD VSS sg13g2_buf_1
XLD5 dec_pin5 DEC5 DVDD VSS sg13g2_buf_1
XLD6 dec_pin6 DEC6 DVDD VSS sg13g2_buf_1
XLD7 dec_pin7 DEC7 DVDD VSS sg13g2_buf_1
XLD8 dec_pin8 DEC8 DVDD VSS sg13g2_buf_1
XLD9 dec_pin9 DEC9 DVDD VSS sg13g2_buf_1
XLD10 dec_pin10 DEC10 DVDD VSS sg13g2_buf_1
XLD11 dec_pin11 DEC11 DVDD VSS sg13g2_buf_1
XLD12 dec_pin12 DEC12 DVDD VSS sg13g2_buf_1
XLD13 dec_pin13 DEC13 DVDD VSS sg13g2_buf_1
XLD14 dec_pin14 DEC14 DVDD VSS sg13g2_buf_1
XLCK clk_pin CLKD DVDD VSS sg13g2_buf_4
AIN [dec_pin0 dec_pin1 dec_pin2 dec_pin3 dec_pin4 dec_pin5 dec_pin6 dec_pin7 dec_pin8 dec_pin9 dec_pin10 dec_pin11 dec_pin12 dec_pin13 dec_pin14 RST_N clk_pin]
+ [dec_d0 dec_d1 dec_d2 dec_d3 dec_d4 dec_d5 dec_d6 dec_d7 dec_d8 dec_d9 dec_d10 dec_d11 dec_d12 dec_d13 dec_d14 rst_d clk_d] logic_in

* logic, and the bench's stimulus behind the trims
ALOGIC [dec_d14 dec_d13 dec_d12 dec_d11 dec_d10 dec_d9 dec_d8 dec_d7 dec_d6 dec_d5 dec_d4 dec_d3 dec_d2 dec_d1 dec_d0 rst_d clk_d]
+ [code_d3 code_d2 code_d1 code_d0 cal_sat_d cal_done_d laden_d calen_d trim_d14_4 trim_d14_3 trim_d14_2 trim_d14_1 trim_d14_0 trim_d13_4 trim_d13_3 trim_d13_2 trim_d13_1 trim_d13_0 trim_d12_4 trim_d12_3 trim_d12_2 trim_d12_1 trim_d12_0 trim_d11_4 trim_d11_3 trim_d11_2 trim_d11_1 trim_d11_0 trim_d10_4 trim_d10_3 trim_d10_2 trim_d10_1 trim_d10_0 trim_d9_4 trim_d9_3 trim_d9_2 trim_d9_1 trim_d9_0 trim_d8_4 trim_d8_3 trim_d8_2 trim_d8_1 trim_d8_0 trim_d7_4 trim_d7_3 trim_d7_2 trim_d7_1 trim_d7_0 trim_d6_4 trim_d6_3 trim_d6_2 trim_d6_1 trim_d6_0 trim_d5_4 trim_d5_3 trim_d5_2 trim_d5_1 trim_d5_0 trim_d4_4 trim_d4_3 trim_d4_2 trim_d4_1 trim_d4_0 trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ finished_d level_d11 level_d10 level_d9 level_d8 level_d7 level_d6 level_d5 level_d4 level_d3 level_d2 level_d1 level_d0] albrix_cosim

* bench stimulus, straight to the bench's DAC
ASTIM [level_d0 level_d1 level_d2 level_d3 level_d4 level_d5 level_d6 level_d7 level_d8 level_d9 level_d10 level_d11 finished_d] [LEVEL0 LEVEL1 LEVEL2 LEVEL3 LEVEL4 LEVEL5 LEVEL6 LEVEL7 LEVEL8 LEVEL9 LEVEL10 LEVEL11 FINISHED] stimulus_out

* logic output pins, each through its port buffer
* A trim pin is static once the search is done, and its driver is the
* output stage of sg13g2_buf_1 alone (sg13g2_inv_1, the same 0.74 um NMOS
* and 1.12 um PMOS), behind a bridge of the inverse level.
AOUTT [trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d1_0 trim_d1_1 trim_d1_2 trim_d1_3 trim_d1_4 trim_d2_0 trim_d2_1 trim_d2_2 trim_d2_3 trim_d2_4 trim_d3_0 trim_d3_1 trim_d3_2 trim_d3_3 trim_d3_4 trim_d4_0 trim_d4_1 trim_d4_2 trim_d4_3 trim_d4_4 trim_d5_0 trim_d5_1 trim_d5_2 trim_d5_3 trim_d5_4 trim_d6_0 trim_d6_1 trim_d6_2 trim_d6_3 trim_d6_4 trim_d7_0 trim_d7_1 trim_d7_2 trim_d7_3 trim_d7_4 trim_d8_0 trim_d8_1 trim_d8_2 trim_d8_3 trim_d8_4 trim_d9_0 trim_d9_1 trim_d9_2 trim_d9_3 trim_d9_4 trim_d10_0 trim_d10_1 trim_d10_2 trim_d10_3 trim_d10_4 trim_d11_0 trim_d11_1 trim_d11_2 trim_d11_3 trim_d11_4 trim_d12_0 trim_d12_1 trim_d12_2 trim_d12_3 trim_d12_4 trim_d13_0 trim_d13_1 trim_d13_2 trim_d13_3 trim_d13_4 trim_d14_0 trim_d14_1 trim_d14_2 trim_d14_3 trim_d14_4]
+ [trim_pin0_0 trim_pin0_1 trim_pin0_2 trim_pin0_3 trim_pin0_4 trim_pin1_0 trim_pin1_1 trim_pin1_2 trim_pin1_3 trim_pin1_4 trim_pin2_0 trim_pin2_1 trim_pin2_2 trim_pin2_3 trim_pin2_4 trim_pin3_0 trim_pin3_1 trim_pin3_2 trim_pin3_3 trim_pin3_4 trim_pin4_0 trim_pin4_1 trim_pin4_2 trim_pin4_3 trim_pin4_4 trim_pin5_0 trim_pin5_1 trim_pin5_2 trim_pin5_3 trim_pin5_4 trim_pin6_0 trim_pin6_1 trim_pin6_2 trim_pin6_3 trim_pin6_4 trim_pin7_0 trim_pin7_1 trim_pin7_2 trim_pin7_3 trim_pin7_4 trim_pin8_0 trim_pin8_1 trim_pin8_2 trim_pin8_3 trim_pin8_4 trim_pin9_0 trim_pin9_1 trim_pin9_2 trim_pin9_3 trim_pin9_4 trim_pin10_0 trim_pin10_1 trim_pin10_2 trim_pin10_3 trim_pin10_4 trim_pin11_0 trim_pin11_1 trim_pin11_2 trim_pin11_3 trim_pin11_4 trim_pin12_0 trim_pin12_1 trim_pin12_2 trim_pin12_3 trim_pin12_4 trim_pin13_0 trim_pin13_1 trim_pin13_2 trim_pin13_3 trim_pin13_4 trim_pin14_0 trim_pin14_1 trim_pin14_2 trim_pin14_3 trim_pin14_4] logic_out_inverted
AOUT [calen_d laden_d] [calen_pin laden_pin] logic_out
XLT0_0 TRIM0_0 trim_pin0_0 DVDD VSS sg13g2_inv_1
XLT0_1 TRIM0_1 trim_pin0_1 DVDD VSS sg13g2_inv_1
XLT0_2 TRIM0_2 trim_pin0_2 DVDD VSS sg13g2_inv_1
XLT0_3 TRIM0_3 trim_pin0_3 DVDD VSS sg13g2_inv_1
XLT0_4 TRIM0_4 trim_pin0_4 DVDD VSS sg13g2_inv_1
XLT1_0 TRIM1_0 trim_pin1_0 DVDD VSS sg13g2_inv_1
XLT1_1 TRIM1_1 trim_pin1_1 DVDD VSS sg13g2_inv_1
XLT1_2 TRIM1_2 trim_pin1_2 DVDD VSS sg13g2_inv_1
XLT1_3 TRIM1_3 trim_pin1_3 DVDD VSS sg13g2_inv_1
XLT1_4 TRIM1_4 trim_pin1_4 DVDD VSS sg13g2_inv_1
XLT2_0 TRIM2_0 trim_pin2_0 DVDD VSS sg13g2_inv_1
XLT2_1 TRIM2_1 trim_pin2_1 DVDD VSS sg13g2_inv_1
XLT2_2 TRIM2_2 trim_pin2_2 DVDD VSS sg13g2_inv_1
XLT2_3 TRIM2_3 trim_pin2_3 DVDD VSS sg13g2_inv_1
XLT2_4 TRIM2_4 trim_pin2_4 DVDD VSS sg13g2_inv_1
XLT3_0 TRIM3_0 trim_pin3_0 DVDD VSS sg13g2_inv_1
XLT3_1 TRIM3_1 trim_pin3_1 DVDD VSS sg13g2_inv_1
XLT3_2 TRIM3_2 trim_pin3_2 DVDD VSS sg13g2_inv_1
XLT3_3 TRIM3_3 trim_pin3_3 DVDD VSS sg13g2_inv_1
XLT3_4 TRIM3_4 trim_pin3_4 DVDD VSS sg13g2_inv_1
XLT4_0 TRIM4_0 trim_pin4_0 DVDD VSS sg13g2_inv_1
XLT4_1 TRIM4_1 trim_pin4_1 DVDD VSS sg13g2_inv_1
XLT4_2 TRIM4_2 trim_pin4_2 DVDD VSS sg13g2_inv_1
XLT4_3 TRIM4_3 trim_pin4_3 DVDD VSS sg13g2_inv_1
XLT4_4 TRIM4_4 trim_pin4_4 DVDD VSS sg13g2_inv_1
XLT5_0 TRIM5_0 trim_pin5_0 DVDD VSS sg13g2_inv_1
XLT5_1 TRIM5_1 trim_pin5_1 DVDD VSS sg13g2_inv_1
XLT5_2 TRIM5_2 trim_pin5_2 DVDD VSS sg13g2_inv_1
XLT5_3 TRIM5_3 trim_pin5_3 DVDD VSS sg13g2_inv_1
XLT5_4 TRIM5_4 trim_pin5_4 DVDD VSS sg13g2_inv_1
XLT6_0 TRIM6_0 trim_pin6_0 DVDD VSS sg13g2_inv_1
XLT6_1 TRIM6_1 trim_pin6_1 DVDD VSS sg13g2_inv_1
XLT6_2 TRIM6_2 trim_pin6_2 DVDD VSS sg13g2_inv_1
XLT6_3 TRIM6_3 trim_pin6_3 DVDD VSS sg13g2_inv_1
XLT6_4 TRIM6_4 trim_pin6_4 DVDD VSS sg13g2_inv_1
XLT7_0 TRIM7_0 trim_pin7_0 DVDD VSS sg13g2_inv_1
XLT7_1 TRIM7_1 trim_pin7_1 DVDD VSS sg13g2_inv_1
XLT7_2 TRIM7_2 trim_pin7_2 DVDD VSS sg13g2_inv_1
XLT7_3 TRIM7_3 trim_pin7_3 DVDD VSS sg13g2_inv_1
XLT7_4 TRIM7_4 trim_pin7_4 DVDD VSS sg13g2_inv_1
XLT8_0 TRIM8_0 trim_pin8_0 DVDD VSS sg13g2_inv_1
XLT8_1 TRIM8_1 trim_pin8_1 DVDD VSS sg13g2_inv_1
XLT8_2 TRIM8_2 trim_pin8_2 DVDD VSS sg13g2_inv_1
XLT8_3 TRIM8_3 trim_pin8_3 DVDD VSS sg13g2_inv_1
XLT8_4 TRIM8_4 trim_pin8_4 DVDD VSS sg13g2_inv_1
XLT9_0 TRIM9_0 trim_pin9_0 DVDD VSS sg13g2_inv_1
XLT9_1 TRIM9_1 trim_pin9_1 DVDD VSS sg13g2_inv_1
XLT9_2 TRIM9_2 trim_pin9_2 DVDD VSS sg13g2_inv_1
XLT9_3 TRIM9_3 trim_pin9_3 DVDD VSS sg13g2_inv_1
XLT9_4 TRIM9_4 trim_pin9_4 DVDD VSS sg13g2_inv_1
XLT10_0 TRIM10_0 trim_pin10_0 DVDD VSS sg13g2_inv_1
XLT10_1 TRIM10_1 trim_pin10_1 DVDD VSS sg13g2_inv_1
XLT10_2 TRIM10_2 trim_pin10_2 DVDD VSS sg13g2_inv_1
XLT10_3 TRIM10_3 trim_pin10_3 DVDD VSS sg13g2_inv_1
XLT10_4 TRIM10_4 trim_pin10_4 DVDD VSS sg13g2_inv_1
XLT11_0 TRIM11_0 trim_pin11_0 DVDD VSS sg13g2_inv_1
XLT11_1 TRIM11_1 trim_pin11_1 DVDD VSS sg13g2_inv_1
XLT11_2 TRIM11_2 trim_pin11_2 DVDD VSS sg13g2_inv_1
XLT11_3 TRIM11_3 trim_pin11_3 DVDD VSS sg13g2_inv_1
XLT11_4 TRIM11_4 trim_pin11_4 DVDD VSS sg13g2_inv_1
XLT12_0 TRIM12_0 trim_pin12_0 DVDD VSS sg13g2_inv_1
XLT12_1 TRIM12_1 trim_pin12_1 DVDD VSS sg13g2_inv_1
XLT12_2 TRIM12_2 trim_pin12_2 DVDD VSS sg13g2_inv_1
XLT12_3 TRIM12_3 trim_pin12_3 DVDD VSS sg13g2_inv_1
XLT12_4 TRIM12_4 trim_pin12_4 DVDD VSS sg13g2_inv_1
XLT13_0 TRIM13_0 trim_pin13_0 DVDD VSS sg13g2_inv_1
XLT13_1 TRIM13_1 trim_pin13_1 DVDD VSS sg13g2_inv_1
XLT13_2 TRIM13_2 trim_pin13_2 DVDD VSS sg13g2_inv_1
XLT13_3 TRIM13_3 trim_pin13_3 DVDD VSS sg13g2_inv_1
XLT13_4 TRIM13_4 trim_pin13_4 DVDD VSS sg13g2_inv_1
XLT14_0 TRIM14_0 trim_pin14_0 DVDD VSS sg13g2_inv_1
XLT14_1 TRIM14_1 trim_pin14_1 DVDD VSS sg13g2_inv_1
XLT14_2 TRIM14_2 trim_pin14_2 DVDD VSS sg13g2_inv_1
XLT14_3 TRIM14_3 trim_pin14_3 DVDD VSS sg13g2_inv_1
XLT14_4 TRIM14_4 trim_pin14_4 DVDD VSS sg13g2_inv_1
XLCE CALEN calen_pin DVDD VSS sg13g2_buf_1
XLLE LADEN laden_pin DVDD VSS sg13g2_buf_1

* observation only
AOBS [code_d0 code_d1 code_d2 code_d3 cal_done_d cal_sat_d] [CODE0 CODE1 CODE2 CODE3 CAL_DONE CAL_SAT] logic_out
.ends albrix_system

* albrix_pair: comparators 0 and 14 of albrix_adc on shared taps and inputs,
* with the ladder, bias, clock and logic, for the residual bench
.subckt albrix_pair INP INN REFP REFN IBIAS CLK RST_N CAL_DONE CAL_SAT CLKA CLKD DEC14
+ TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3 TRIM14_4
+ LEVEL0 LEVEL1 LEVEL2 LEVEL3 LEVEL4 LEVEL5 LEVEL6 LEVEL7 LEVEL8 LEVEL9 LEVEL10 LEVEL11 FINISHED AVDD DVDD VSS

* shared blocks and the two outer comparators, wired as in albrix_adc
XLAD REFP REFN LADEN TAP_N7 TAP_N6 TAP_N5 TAP_N4 TAP_N3 TAP_N2 TAP_N1 TAP_0 TAP_P1 TAP_P2 TAP_P3 TAP_P4 TAP_P5 TAP_P6 TAP_P7 AVDD VSS cal_ladder
XBIAS IBIAS VBN AVDD VSS tail_bias
XCLK CLK CLKA CLKD AVDD VSS clock_buffer
XC0 INN INP TAP_P7 TAP_N7 CALEN CLKA VBN TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 DEC0 AVDD VSS cmp_t140
XC14 INP INN TAP_P7 TAP_N7 CALEN CLKA VBN TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3 TRIM14_4 DEC14 AVDD VSS cmp_t140
XWINP INP VSS cparasitic c=30f
XWINN INN VSS cparasitic c=30f
XWCLKA CLKA VSS cparasitic c=60f

* the other thirteen tails on VBN and CLKA
XTL1 CLKA VBN AVDD VSS tail_load
XTL2 CLKA VBN AVDD VSS tail_load
XTL3 CLKA VBN AVDD VSS tail_load
XTL4 CLKA VBN AVDD VSS tail_load
XTL5 CLKA VBN AVDD VSS tail_load
XTL6 CLKA VBN AVDD VSS tail_load
XTL7 CLKA VBN AVDD VSS tail_load
XTL8 CLKA VBN AVDD VSS tail_load
XTL9 CLKA VBN AVDD VSS tail_load
XTL10 CLKA VBN AVDD VSS tail_load
XTL11 CLKA VBN AVDD VSS tail_load
XTL12 CLKA VBN AVDD VSS tail_load
XTL13 CLKA VBN AVDD VSS tail_load

* logic input pins
* The searches of comparators 1 to 13 see no comparator and end at code 0.
XLD0 dec_pin0 DEC0 DVDD VSS sg13g2_buf_1
XLD14 dec_pin14 DEC14 DVDD VSS sg13g2_buf_1
XLCK clk_pin CLKD DVDD VSS sg13g2_buf_4
AIN [dec_pin0 dec_pin14 RST_N clk_pin] [dec_d0 dec_d14 rst_d clk_d] logic_in
AZERO1 dec_d1 logic_zero
AZERO2 dec_d2 logic_zero
AZERO3 dec_d3 logic_zero
AZERO4 dec_d4 logic_zero
AZERO5 dec_d5 logic_zero
AZERO6 dec_d6 logic_zero
AZERO7 dec_d7 logic_zero
AZERO8 dec_d8 logic_zero
AZERO9 dec_d9 logic_zero
AZERO10 dec_d10 logic_zero
AZERO11 dec_d11 logic_zero
AZERO12 dec_d12 logic_zero
AZERO13 dec_d13 logic_zero

* logic, and the bench's stimulus behind the trims
ALOGIC [dec_d14 dec_d13 dec_d12 dec_d11 dec_d10 dec_d9 dec_d8 dec_d7 dec_d6 dec_d5 dec_d4 dec_d3 dec_d2 dec_d1 dec_d0 rst_d clk_d]
+ [code_d3 code_d2 code_d1 code_d0 cal_sat_d cal_done_d laden_d calen_d trim_d14_4 trim_d14_3 trim_d14_2 trim_d14_1 trim_d14_0 trim_d13_4 trim_d13_3 trim_d13_2 trim_d13_1 trim_d13_0 trim_d12_4 trim_d12_3 trim_d12_2 trim_d12_1 trim_d12_0 trim_d11_4 trim_d11_3 trim_d11_2 trim_d11_1 trim_d11_0 trim_d10_4 trim_d10_3 trim_d10_2 trim_d10_1 trim_d10_0 trim_d9_4 trim_d9_3 trim_d9_2 trim_d9_1 trim_d9_0 trim_d8_4 trim_d8_3 trim_d8_2 trim_d8_1 trim_d8_0 trim_d7_4 trim_d7_3 trim_d7_2 trim_d7_1 trim_d7_0 trim_d6_4 trim_d6_3 trim_d6_2 trim_d6_1 trim_d6_0 trim_d5_4 trim_d5_3 trim_d5_2 trim_d5_1 trim_d5_0 trim_d4_4 trim_d4_3 trim_d4_2 trim_d4_1 trim_d4_0 trim_d3_4 trim_d3_3 trim_d3_2 trim_d3_1 trim_d3_0 trim_d2_4 trim_d2_3 trim_d2_2 trim_d2_1 trim_d2_0 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ finished_d level_d11 level_d10 level_d9 level_d8 level_d7 level_d6 level_d5 level_d4 level_d3 level_d2 level_d1 level_d0] albrix_cosim

* bench stimulus, straight to the bench's DAC
ASTIM [level_d0 level_d1 level_d2 level_d3 level_d4 level_d5 level_d6 level_d7 level_d8 level_d9 level_d10 level_d11 finished_d] [LEVEL0 LEVEL1 LEVEL2 LEVEL3 LEVEL4 LEVEL5 LEVEL6 LEVEL7 LEVEL8 LEVEL9 LEVEL10 LEVEL11 FINISHED] stimulus_out

* logic output pins, each through its port buffer
* A trim pin is static once the search is done, and its driver is the
* output stage of sg13g2_buf_1 alone (sg13g2_inv_1, the same 0.74 um NMOS
* and 1.12 um PMOS), behind a bridge of the inverse level.
AOUTT [trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d14_0 trim_d14_1 trim_d14_2 trim_d14_3 trim_d14_4]
+ [trim_pin0_0 trim_pin0_1 trim_pin0_2 trim_pin0_3 trim_pin0_4 trim_pin14_0 trim_pin14_1 trim_pin14_2 trim_pin14_3 trim_pin14_4] logic_out_inverted
AOUT [calen_d laden_d] [calen_pin laden_pin] logic_out
XLT0_0 TRIM0_0 trim_pin0_0 DVDD VSS sg13g2_inv_1
XLT0_1 TRIM0_1 trim_pin0_1 DVDD VSS sg13g2_inv_1
XLT0_2 TRIM0_2 trim_pin0_2 DVDD VSS sg13g2_inv_1
XLT0_3 TRIM0_3 trim_pin0_3 DVDD VSS sg13g2_inv_1
XLT0_4 TRIM0_4 trim_pin0_4 DVDD VSS sg13g2_inv_1
XLT14_0 TRIM14_0 trim_pin14_0 DVDD VSS sg13g2_inv_1
XLT14_1 TRIM14_1 trim_pin14_1 DVDD VSS sg13g2_inv_1
XLT14_2 TRIM14_2 trim_pin14_2 DVDD VSS sg13g2_inv_1
XLT14_3 TRIM14_3 trim_pin14_3 DVDD VSS sg13g2_inv_1
XLT14_4 TRIM14_4 trim_pin14_4 DVDD VSS sg13g2_inv_1
XLCE CALEN calen_pin DVDD VSS sg13g2_buf_1
XLLE LADEN laden_pin DVDD VSS sg13g2_buf_1

* observation only
AOBS [cal_done_d cal_sat_d] [CAL_DONE CAL_SAT] logic_out
.ends albrix_pair
