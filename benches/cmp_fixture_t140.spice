* Comparator fixture, cmp_t140 part: copies a (forced 0) and b (forced 1) with the bias and codes
* Each copy has its own 200 ohm sources, so the searches share one transient.
* A forcing conversion at 0.4 ns sets the prior, the test conversion is at 2.4 ns,
* and DEC is read at 4.35 ns, just before the logic would sample it.
* The including deck adds the clock on clk, and tails on VBN up to fifteen.

* supplies
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}

* bias with eleven stand-in tails
IBIAS vdd ibias 10u
XBIAS ibias vbn vdd 0 tail_bias

.include benches/tail_load.spice
XL1 clk vbn vdd 0 tail_load
XL2 clk vbn vdd 0 tail_load
XL3 clk vbn vdd 0 tail_load
XL4 clk vbn vdd 0 tail_load
XL5 clk vbn vdd 0 tail_load
XL6 clk vbn vdd 0 tail_load
XL7 clk vbn vdd 0 tail_load
XL8 clk vbn vdd 0 tail_load
XL9 clk vbn vdd 0 tail_load
XL10 clk vbn vdd 0 tail_load
XL11 clk vbn vdd 0 tail_load

* trim code of copy a, and the mode
* Copy b's code (trimb0 to trimb4) is set by the including deck.
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 {vdd}
VCAL calen 0 0

* inputs: 400 mV of the prior until 1.9 ns, then the common mode plus the test offset
VFPA fpa 0 pwl(0 0.6 1.9n 0.6 1.95n 0.8)
VFNA fna 0 pwl(0 1.0 1.9n 1.0 1.95n 0.8)
VFPB fpb 0 pwl(0 1.0 1.9n 1.0 1.95n 0.8)
VFNB fnb 0 pwl(0 0.6 1.9n 0.6 1.95n 0.8)
VTPA spa fpa 0
VTNA sna fna 0
VTPB spb fpb 0
VTNB snb fnb 0
RPA spa inpa 200
RNA sna inna 200
RPB spb inpb 200
RNB snb innb 200

* calibration inputs follow the same sources, for the CALEN runs
RCPA spa calpa 200
RCNA sna calna 200
RCPB spb calpb 200
RCNB snb calnb 200

* comparators, DEC loaded with a logic input pin and its wire
XA inpa inna calpa calna calen clk vbn trim0 trim1 trim2 trim3 trim4 deca vdda 0 cmp_t140
XB inpb innb calpb calnb calen clk vbn trimb0 trimb1 trimb2 trimb3 trimb4 decb vdd 0 cmp_t140
XPA pina deca vdd 0 sg13g2_buf_1
XPB pinb decb vdd 0 sg13g2_buf_1
XCWA deca 0 cparasitic c=8f
XCWB decb 0 cparasitic c=8f
