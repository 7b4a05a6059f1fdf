* clock_quick: clock_buffer duty cycle, edges, CLKD lead and supply power at 500 MHz

XC clk clka clkd vdd 0 clock_buffer

* system clock, 50 ohm and 50 ps edges
VCK clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
RCK clk_src clk 50

* fifteen comparator clock pins with their wire, 20 fF each
XLA1 clka 0 cparasitic c=20f
XLA2 clka 0 cparasitic c=20f
XLA3 clka 0 cparasitic c=20f
XLA4 clka 0 cparasitic c=20f
XLA5 clka 0 cparasitic c=20f
XLA6 clka 0 cparasitic c=20f
XLA7 clka 0 cparasitic c=20f
XLA8 clka 0 cparasitic c=20f
XLA9 clka 0 cparasitic c=20f
XLA10 clka 0 cparasitic c=20f
XLA11 clka 0 cparasitic c=20f
XLA12 clka 0 cparasitic c=20f
XLA13 clka 0 cparasitic c=20f
XLA14 clka 0 cparasitic c=20f
XLA15 clka 0 cparasitic c=20f

* clock tree input of the logic, four flop clock pins and their wire
* The flops run from their own supply so only the pin charge counts here.
XF1 q1 qn1 clkd 0 rstb vlogic 0 sg13g2_dfrbp_1
XF2 q2 qn2 clkd 0 rstb vlogic 0 sg13g2_dfrbp_1
XF3 q3 qn3 clkd 0 rstb vlogic 0 sg13g2_dfrbp_1
XF4 q4 qn4 clkd 0 rstb vlogic 0 sg13g2_dfrbp_1
XLD clkd 0 cparasitic c=10f
VRB rstb 0 {vdd}
VLOGIC vlogic 0 {vdd}

VDD vdd 0 {vdd}

.control
save v(vdd) v(clk) v(clka) v(clkd) i(vdd)
tran 2p 10.5n

let supply = v(vdd)[0]
let mid = supply/2
let low = 0.2*supply
let high = 0.8*supply

* third cycle onwards
meas tran high_ns trig v(clka) val=$&mid rise=3 targ v(clka) val=$&mid fall=3
meas tran period_ns trig v(clka) val=$&mid rise=3 targ v(clka) val=$&mid rise=4
let clka_duty_pct = 100*high_ns/period_ns

meas tran rise_s trig v(clka) val=$&low rise=3 targ v(clka) val=$&high rise=3
meas tran fall_s trig v(clka) val=$&high fall=3 targ v(clka) val=$&low fall=3
let clka_rise_ps = rise_s*1e12
let clka_fall_ps = fall_s*1e12

* CLKA rise minus CLKD rise, positive when CLKD leads
meas tran clka_delay trig v(clk) val=$&mid rise=3 targ v(clka) val=$&mid rise=3
meas tran clkd_delay trig v(clk) val=$&mid rise=3 targ v(clkd) val=$&mid rise=3
let skew_ns = (clka_delay - clkd_delay)*1e9
let clka_delay_ns = clka_delay*1e9

meas tran supply_current avg i(vdd) from=2.5n to=10.5n
let power_mw = abs(supply_current)*supply*1e3

echo "clka_duty_pct = $&clka_duty_pct"
echo "clka_rise_ps = $&clka_rise_ps"
echo "clka_fall_ps = $&clka_fall_ps"
echo "clka_delay_ns = $&clka_delay_ns"
echo "skew_ns = $&skew_ns"
echo "power_mw = $&power_mw"
.endc
.end
