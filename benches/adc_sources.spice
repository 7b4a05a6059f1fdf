* Bench-side system around albrix_system: supplies, reference, bias, clock, reset
* The deck adds its input sources on inp_src and inn_src (or the bench DAC) and instantiates the converter.

* supplies
VDD avdd 0 {vdd}
VDDD dvdd 0 {vdd}

* reference buffer, 10 ohm each
VREFP refp_src 0 0.88
RREFP refp_src refp 10
VREFN refn_src 0 0.72
RREFN refn_src refn 10

* bias from the system
IBIAS avdd ibias 10u

* clock, 500 MHz from 50 ohm with 50 ps edges
VCLK clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
RCLK clk_src clk 50

* reset released once supplies and reference are up
VRST rst_n 0 pwl(0 0 4n 0 4.05n {vdd})

* logic
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
* the trim pins' drivers are inverters, so their bridge gives the inverse level
.model logic_out_inverted dac_bridge (out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=30p t_fall=30p)
.model logic_zero d_pulldown (load=0)
.model stimulus_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* input, 200 ohm per side
RINP inp_src inp 200
RINN inn_src inn 200

* bench DAC: 12-bit two's complement code in 0.25 mV steps, differential about 0.8 V
.subckt stimulus_dac LEVEL0 LEVEL1 LEVEL2 LEVEL3 LEVEL4 LEVEL5 LEVEL6 LEVEL7 LEVEL8 LEVEL9 LEVEL10 LEVEL11 OUTP OUTN
BDIFF diff 0 V = {0.25e-3/vdd} * (
+ v(LEVEL0) + 2*v(LEVEL1) + 4*v(LEVEL2) + 8*v(LEVEL3) + 16*v(LEVEL4) + 32*v(LEVEL5) + 64*v(LEVEL6) + 128*v(LEVEL7) + 256*v(LEVEL8) + 512*v(LEVEL9) + 1024*v(LEVEL10)
+ - 2048*v(LEVEL11))
BOUTP OUTP 0 V = 0.8 + v(diff)/2
BOUTN OUTN 0 V = 0.8 - v(diff)/2
.ends stimulus_dac
