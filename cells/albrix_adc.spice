* albrix_adc: analog top, fifteen comparators with their ladder, bias and clock
* Typed out by cells/albrix_adc.py; edit the script, not this file.

.subckt albrix_adc INP INN REFP REFN IBIAS CLK CALEN LADEN
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 TRIM8_0 TRIM8_1 TRIM8_2 TRIM8_3 TRIM8_4 TRIM9_0 TRIM9_1 TRIM9_2 TRIM9_3 TRIM9_4 TRIM10_0 TRIM10_1 TRIM10_2 TRIM10_3 TRIM10_4 TRIM11_0 TRIM11_1 TRIM11_2 TRIM11_3 TRIM11_4 TRIM12_0 TRIM12_1 TRIM12_2 TRIM12_3 TRIM12_4 TRIM13_0 TRIM13_1 TRIM13_2 TRIM13_3 TRIM13_4 TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3 TRIM14_4
+ DEC0 DEC1 DEC2 DEC3 DEC4 DEC5 DEC6 DEC7 DEC8 DEC9 DEC10 DEC11 DEC12 DEC13 DEC14
+ CLKD VDD VSS
*.PININFO INP:I INN:I REFP:I REFN:I IBIAS:I CLK:I CALEN:I LADEN:I
*.PININFO TRIM0_0:I TRIM0_1:I TRIM0_2:I TRIM0_3:I TRIM0_4:I TRIM1_0:I TRIM1_1:I TRIM1_2:I TRIM1_3:I TRIM1_4:I TRIM2_0:I TRIM2_1:I TRIM2_2:I TRIM2_3:I TRIM2_4:I TRIM3_0:I TRIM3_1:I TRIM3_2:I TRIM3_3:I TRIM3_4:I TRIM4_0:I TRIM4_1:I TRIM4_2:I TRIM4_3:I TRIM4_4:I TRIM5_0:I TRIM5_1:I TRIM5_2:I TRIM5_3:I TRIM5_4:I TRIM6_0:I TRIM6_1:I TRIM6_2:I TRIM6_3:I TRIM6_4:I TRIM7_0:I TRIM7_1:I TRIM7_2:I TRIM7_3:I TRIM7_4:I TRIM8_0:I TRIM8_1:I TRIM8_2:I TRIM8_3:I TRIM8_4:I TRIM9_0:I TRIM9_1:I TRIM9_2:I TRIM9_3:I TRIM9_4:I TRIM10_0:I TRIM10_1:I TRIM10_2:I TRIM10_3:I TRIM10_4:I TRIM11_0:I TRIM11_1:I TRIM11_2:I TRIM11_3:I TRIM11_4:I TRIM12_0:I TRIM12_1:I TRIM12_2:I TRIM12_3:I TRIM12_4:I TRIM13_0:I TRIM13_1:I TRIM13_2:I TRIM13_3:I TRIM13_4:I TRIM14_0:I TRIM14_1:I TRIM14_2:I TRIM14_3:I TRIM14_4:I
*.PININFO DEC0:O DEC1:O DEC2:O DEC3:O DEC4:O DEC5:O DEC6:O DEC7:O DEC8:O DEC9:O DEC10:O DEC11:O DEC12:O DEC13:O DEC14:O
*.PININFO CLKD:O VDD:B VSS:B

* shared blocks
XLAD REFP REFN LADEN TAP_N7 TAP_N6 TAP_N5 TAP_N4 TAP_N3 TAP_N2 TAP_N1 TAP_0 TAP_P1 TAP_P2 TAP_P3 TAP_P4 TAP_P5 TAP_P6 TAP_P7 VDD VSS cal_ladder
XBIAS IBIAS VBN VDD VSS tail_bias
XCLK CLK CLKA CLKD VDD VSS clock_buffer

* comparators, threshold (i - 7) x 20 mV
XC0 INN INP TAP_P7 TAP_N7 CALEN CLKA VBN TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4 DEC0 VDD VSS cmp_t140
XC1 INN INP TAP_P6 TAP_N6 CALEN CLKA VBN TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 DEC1 VDD VSS cmp_t120
XC2 INN INP TAP_P5 TAP_N5 CALEN CLKA VBN TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 DEC2 VDD VSS cmp_t100
XC3 INN INP TAP_P4 TAP_N4 CALEN CLKA VBN TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4 DEC3 VDD VSS cmp_t080
XC4 INN INP TAP_P3 TAP_N3 CALEN CLKA VBN TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM4_4 DEC4 VDD VSS cmp_t060
XC5 INN INP TAP_P2 TAP_N2 CALEN CLKA VBN TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 TRIM5_4 DEC5 VDD VSS cmp_t040
XC6 INN INP TAP_P1 TAP_N1 CALEN CLKA VBN TRIM6_0 TRIM6_1 TRIM6_2 TRIM6_3 TRIM6_4 DEC6 VDD VSS cmp_t020
XC7 INP INN TAP_0 TAP_0 CALEN CLKA VBN TRIM7_0 TRIM7_1 TRIM7_2 TRIM7_3 TRIM7_4 DEC7 VDD VSS cmp_t000
XC8 INP INN TAP_P1 TAP_N1 CALEN CLKA VBN TRIM8_0 TRIM8_1 TRIM8_2 TRIM8_3 TRIM8_4 DEC8 VDD VSS cmp_t020
XC9 INP INN TAP_P2 TAP_N2 CALEN CLKA VBN TRIM9_0 TRIM9_1 TRIM9_2 TRIM9_3 TRIM9_4 DEC9 VDD VSS cmp_t040
XC10 INP INN TAP_P3 TAP_N3 CALEN CLKA VBN TRIM10_0 TRIM10_1 TRIM10_2 TRIM10_3 TRIM10_4 DEC10 VDD VSS cmp_t060
XC11 INP INN TAP_P4 TAP_N4 CALEN CLKA VBN TRIM11_0 TRIM11_1 TRIM11_2 TRIM11_3 TRIM11_4 DEC11 VDD VSS cmp_t080
XC12 INP INN TAP_P5 TAP_N5 CALEN CLKA VBN TRIM12_0 TRIM12_1 TRIM12_2 TRIM12_3 TRIM12_4 DEC12 VDD VSS cmp_t100
XC13 INP INN TAP_P6 TAP_N6 CALEN CLKA VBN TRIM13_0 TRIM13_1 TRIM13_2 TRIM13_3 TRIM13_4 DEC13 VDD VSS cmp_t120
XC14 INP INN TAP_P7 TAP_N7 CALEN CLKA VBN TRIM14_0 TRIM14_1 TRIM14_2 TRIM14_3 TRIM14_4 DEC14 VDD VSS cmp_t140

* wire loads
* The input pair runs along all fifteen comparators, about 300 um each way.
XWINP INP VSS cparasitic c=30f
XWINN INN VSS cparasitic c=30f
XWCLKA CLKA VSS cparasitic c=60f
XWCLKD CLKD VSS cparasitic c=10f
XWDEC0 DEC0 VSS cparasitic c=8f
XWDEC1 DEC1 VSS cparasitic c=8f
XWDEC2 DEC2 VSS cparasitic c=8f
XWDEC3 DEC3 VSS cparasitic c=8f
XWDEC4 DEC4 VSS cparasitic c=8f
XWDEC5 DEC5 VSS cparasitic c=8f
XWDEC6 DEC6 VSS cparasitic c=8f
XWDEC7 DEC7 VSS cparasitic c=8f
XWDEC8 DEC8 VSS cparasitic c=8f
XWDEC9 DEC9 VSS cparasitic c=8f
XWDEC10 DEC10 VSS cparasitic c=8f
XWDEC11 DEC11 VSS cparasitic c=8f
XWDEC12 DEC12 VSS cparasitic c=8f
XWDEC13 DEC13 VSS cparasitic c=8f
XWDEC14 DEC14 VSS cparasitic c=8f
XWTAP0 TAP_N7 VSS cparasitic c=10f
XWTAP1 TAP_N6 VSS cparasitic c=10f
XWTAP2 TAP_N5 VSS cparasitic c=10f
XWTAP3 TAP_N4 VSS cparasitic c=10f
XWTAP4 TAP_N3 VSS cparasitic c=10f
XWTAP5 TAP_N2 VSS cparasitic c=10f
XWTAP6 TAP_N1 VSS cparasitic c=10f
XWTAP7 TAP_0 VSS cparasitic c=10f
XWTAP8 TAP_P1 VSS cparasitic c=10f
XWTAP9 TAP_P2 VSS cparasitic c=10f
XWTAP10 TAP_P3 VSS cparasitic c=10f
XWTAP11 TAP_P4 VSS cparasitic c=10f
XWTAP12 TAP_P5 VSS cparasitic c=10f
XWTAP13 TAP_P6 VSS cparasitic c=10f
XWTAP14 TAP_P7 VSS cparasitic c=10f
.ends albrix_adc
