* CLKA as the converter drives it, for the comparator fixture: clock_buffer fed from a standard cell
* The comparators' CLK net is clk. The fixture's thirteen stand-in tails and
* its two copies make the fifteen CLK pins of albrix_adc.

* system clock, rising at 0.4 and 2.4 ns
VCLK clksys 0 pulse(0 {vdd} 0.4n 50p 50p 0.95n 2n)
XCLKIN clkin clksys vdd 0 sg13g2_buf_4

XCLK clkin clk clkd vdd 0 clock_buffer
XCWCLK clk 0 cparasitic c=60f

* logic clock pin and its wire
XCLKD clkd_pin clkd vdd 0 sg13g2_buf_8
XCWCLKD clkd 0 cparasitic c=10f
