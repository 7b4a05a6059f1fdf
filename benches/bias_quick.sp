* bias_quick: tail_bias with fifteen stand-in comparator tails, VBN excursion at the evaluation edge

XB ibias vbn vdd 0 tail_bias

* system bias current
IBIAS vdd ibias 10u

* stand-in tails, k=8 units, with a 2u clocked switch, a 30 fF common source
* and a precharged integrating node so the common source recharges in reset
XT0B tail0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT0S source0 clk tail0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT0I drain0 vcm source0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT0P drain0 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT0CS source0 0 cparasitic c=30f
XT0CD drain0 0 cparasitic c=20f

XT1B tail1 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT1S source1 clk tail1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT1I drain1 vcm source1 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT1P drain1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT1CS source1 0 cparasitic c=30f
XT1CD drain1 0 cparasitic c=20f

XT2B tail2 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT2S source2 clk tail2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT2I drain2 vcm source2 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT2P drain2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT2CS source2 0 cparasitic c=30f
XT2CD drain2 0 cparasitic c=20f

XT3B tail3 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT3S source3 clk tail3 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT3I drain3 vcm source3 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT3P drain3 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT3CS source3 0 cparasitic c=30f
XT3CD drain3 0 cparasitic c=20f

XT4B tail4 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT4S source4 clk tail4 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT4I drain4 vcm source4 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT4P drain4 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT4CS source4 0 cparasitic c=30f
XT4CD drain4 0 cparasitic c=20f

XT5B tail5 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT5S source5 clk tail5 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT5I drain5 vcm source5 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT5P drain5 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT5CS source5 0 cparasitic c=30f
XT5CD drain5 0 cparasitic c=20f

XT6B tail6 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT6S source6 clk tail6 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT6I drain6 vcm source6 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT6P drain6 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT6CS source6 0 cparasitic c=30f
XT6CD drain6 0 cparasitic c=20f

XT7B tail7 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT7S source7 clk tail7 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT7I drain7 vcm source7 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT7P drain7 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT7CS source7 0 cparasitic c=30f
XT7CD drain7 0 cparasitic c=20f

XT8B tail8 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT8S source8 clk tail8 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT8I drain8 vcm source8 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT8P drain8 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT8CS source8 0 cparasitic c=30f
XT8CD drain8 0 cparasitic c=20f

XT9B tail9 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT9S source9 clk tail9 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT9I drain9 vcm source9 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT9P drain9 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT9CS source9 0 cparasitic c=30f
XT9CD drain9 0 cparasitic c=20f

XT10B tail10 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT10S source10 clk tail10 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT10I drain10 vcm source10 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT10P drain10 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT10CS source10 0 cparasitic c=30f
XT10CD drain10 0 cparasitic c=20f

XT11B tail11 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT11S source11 clk tail11 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT11I drain11 vcm source11 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT11P drain11 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT11CS source11 0 cparasitic c=30f
XT11CD drain11 0 cparasitic c=20f

XT12B tail12 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT12S source12 clk tail12 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT12I drain12 vcm source12 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT12P drain12 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT12CS source12 0 cparasitic c=30f
XT12CD drain12 0 cparasitic c=20f

XT13B tail13 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT13S source13 clk tail13 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT13I drain13 vcm source13 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT13P drain13 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT13CS source13 0 cparasitic c=30f
XT13CD drain13 0 cparasitic c=20f

XT14B tail14 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=8 as=0
XT14S source14 clk tail14 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0
XT14I drain14 vcm source14 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0
XT14P drain14 clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0
XT14CS source14 0 cparasitic c=30f
XT14CD drain14 0 cparasitic c=20f

* input common mode and clock, 50 ohm and 50 ps edges
VCM vcm_src 0 0.8
RCM vcm_src vcm 200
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
