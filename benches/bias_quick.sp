* bias_quick: tail_bias with fifteen stand-in comparator tails, VBN excursion at the evaluation edge

XB ibias vbn vdd 0 tail_bias

* system bias current
IBIAS vdd ibias 10u

* fifteen stand-in comparator tails
.include benches/tail_load.spice
XT0 clk vbn vdd 0 tail_load
XT1 clk vbn vdd 0 tail_load
XT2 clk vbn vdd 0 tail_load
XT3 clk vbn vdd 0 tail_load
XT4 clk vbn vdd 0 tail_load
XT5 clk vbn vdd 0 tail_load
XT6 clk vbn vdd 0 tail_load
XT7 clk vbn vdd 0 tail_load
XT8 clk vbn vdd 0 tail_load
XT9 clk vbn vdd 0 tail_load
XT10 clk vbn vdd 0 tail_load
XT11 clk vbn vdd 0 tail_load
XT12 clk vbn vdd 0 tail_load
XT13 clk vbn vdd 0 tail_load
XT14 clk vbn vdd 0 tail_load

* clock, 50 ohm and 50 ps edges
VCK clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
RCK clk_src clk 50

VDD vdd 0 {vdd}

.control
save v(vbn)
tran 2p 16n

* fifth and sixth evaluation edges, at 9 ns and 11 ns
meas tran vbn_v find v(vbn) at=8.99n
meas tran low1 min v(vbn) from=9n to=10n
meas tran high1 max v(vbn) from=9n to=10n
meas tran low2 min v(vbn) from=11n to=12n
meas tran high2 max v(vbn) from=11n to=12n
meas tran before2 find v(vbn) at=10.99n
let dip1 = 1e3*max(abs(vbn_v - low1), abs(high1 - vbn_v))
let dip2 = 1e3*max(abs(before2 - low2), abs(high2 - before2))
let vbn_dip_mv = max(dip1, dip2)

echo "vbn_v = $&vbn_v"
echo "vbn_dip_mv = $&vbn_dip_mv"
.endc
.end
