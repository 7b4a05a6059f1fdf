* Comparator fixture: cmp_t140 (a, b) and cmp_t000 (c, d) after a forced 0 (a, c) and a forced 1 (b, d)
* Fifteen tails on VBN: the four copies and the cmp_t140 part's eleven stand-ins.

.include benches/cmp_fixture_t140.spice

* clock from 50 ohm, rising at 0.4 and 2.4 ns
VCLK clksrc 0 pulse(0 {vdd} 0.4n 50p 50p 0.95n 2n)
RCLK clksrc clk 50
XCWCLK clk 0 cparasitic c=20f

* every copy on copy a's trim code
VTB0 trimb0 trim0 0
VTB1 trimb1 trim1 0
VTB2 trimb2 trim2 0
VTB3 trimb3 trim3 0
VTB4 trimb4 trim4 0

VFPC fpc 0 pwl(0 0.6 1.9n 0.6 1.95n 0.8)
VFNC fnc 0 pwl(0 1.0 1.9n 1.0 1.95n 0.8)
VFPD fpd 0 pwl(0 1.0 1.9n 1.0 1.95n 0.8)
VFND fnd 0 pwl(0 0.6 1.9n 0.6 1.95n 0.8)
VTPC spc fpc 0
VTNC snc fnc 0
VTPD spd fpd 0
VTND snd fnd 0
RPC spc inpc 200
RNC snc innc 200
RPD spd inpd 200
RND snd innd 200
RCPC spc calpc 200
RCNC snc calnc 200
RCPD spd calpd 200
RCND snd calnd 200

XC inpc innc calpc calnc calen clk vbn trim0 trim1 trim2 trim3 trim4 decc vdd 0 cmp_t000
XD inpd innd calpd calnd calen clk vbn trim0 trim1 trim2 trim3 trim4 decd vdd 0 cmp_t000
XPC pinc decc vdd 0 sg13g2_buf_1
XPD pind decd vdd 0 sg13g2_buf_1
XCWC decc 0 cparasitic c=8f
XCWD decd 0 cparasitic c=8f
