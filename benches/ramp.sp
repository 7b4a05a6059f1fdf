* Albrix ramp: full-scale rising ramp after calibration, 2 mV a conversion

.include cells/albrix_adc.spice
.include benches/adc_harness.spice
.include benches/adc_sources.spice

XSYS inp inn refp refn ibias clk rst_n code0 code1 code2 code3 cal_done cal_sat clkd
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14
+ avdd dvdd 0 albrix_system
* reltol 1e-3, as in the sine bench
.option reltol=1e-3
.model albrix_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/albrix_cosim.vvp"] delay=10p

* Six full-scale steps first, so every DEC also changes at large overdrive.
* The ramp then runs from -170 to +170 mV at 1 mV/ns.
.param tpre=140n tramp=152n tend=492n
VINP inp_src 0 pwl(0 0.7 {tpre} 0.7 {tpre+2n} 0.9 {tpre+4n} 0.7 {tpre+6n} 0.9 {tpre+8n} 0.7
+ {tpre+10n} 0.9 {tramp} 0.715 {tend} 0.885)
VINN inn_src 0 pwl(0 0.9 {tpre} 0.9 {tpre+2n} 0.7 {tpre+4n} 0.9 {tpre+6n} 0.7 {tpre+8n} 0.9
+ {tpre+10n} 0.7 {tramp} 0.885 {tend} 0.715)

.control
* a failed search prints no figure anyway, so the run ends there
stop when v(cal_sat) > 0.9
save v(clkd) v(cal_done) v(cal_sat) v(code0) v(code1) v(code2) v(code3) v(inp_src) v(inn_src) v(xsys.xadc.clka)
+ v(dec0) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5) v(dec6) v(dec7) v(dec8) v(dec9) v(dec10) v(dec11) v(dec12) v(dec13) v(dec14)
tran 20p 500n
wrdata ramp.txt v(clkd) v(cal_done) v(cal_sat) v(code0) v(code1) v(code2) v(code3) v(inp_src) v(inn_src) v(xsys.xadc.clka)
+ v(dec0) v(dec1) v(dec2) v(dec3) v(dec4) v(dec5) v(dec6) v(dec7) v(dec8) v(dec9) v(dec10) v(dec11) v(dec12) v(dec13) v(dec14)
.endc
.end
