* cal_ladder: 16 x 10 mV rppd calibration ladder, switched at both ends

.subckt cal_ladder REFP REFN LADEN TAP_N7 TAP_N6 TAP_N5 TAP_N4 TAP_N3 TAP_N2 TAP_N1 TAP_0 TAP_P1 TAP_P2 TAP_P3 TAP_P4 TAP_P5 TAP_P6 TAP_P7 VDD VSS
*.PININFO REFP:I REFN:I LADEN:I TAP_N7:O TAP_N6:O TAP_N5:O TAP_N4:O TAP_N3:O TAP_N2:O TAP_N1:O TAP_0:O TAP_P1:O TAP_P2:O TAP_P3:O TAP_P4:O TAP_P5:O TAP_P6:O TAP_P7:O VDD:B VSS:B

* enable buffers
XE1N laden_b LADEN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XE1P laden_b LADEN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XE2N laden_t laden_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XE2P laden_t laden_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* end switches
* The PMOS carries the ladder current at 0.72 to 0.88 V, where the NMOS is nearly
* off at ss_cold. Its n-well is tied to the reference pin to remove the body
* effect. At w=640u the two switches add about 15 ohm at ss_cold, about 0.1 %
* of gain error on every tap pair against the 16 kohm ladder.
XSTP top laden_b REFP REFP sg13_lv_pmos w=640u l=0.13u ng=64
XSTN top laden_t REFP VSS sg13_lv_nmos w=80u l=0.13u ng=16
XSBP bottom laden_b REFN REFN sg13_lv_pmos w=640u l=0.13u ng=64
XSBN bottom laden_t REFN VSS sg13_lv_nmos w=80u l=0.13u ng=16

* segments, about 1 kohm each
* 10 uA through the ladder keeps the 10 ohm reference source and the switches
* small against the segments, and lets the tap pairs settle within 16 cycles.
* The area of w=2.8u l=10.6u keeps the rppd mismatch near 0.3 % a segment.
XR1 bottom TAP_N7 VSS rppd w=2.8u l=10.6u
XR2 TAP_N7 TAP_N6 VSS rppd w=2.8u l=10.6u
XR3 TAP_N6 TAP_N5 VSS rppd w=2.8u l=10.6u
XR4 TAP_N5 TAP_N4 VSS rppd w=2.8u l=10.6u
XR5 TAP_N4 TAP_N3 VSS rppd w=2.8u l=10.6u
XR6 TAP_N3 TAP_N2 VSS rppd w=2.8u l=10.6u
XR7 TAP_N2 TAP_N1 VSS rppd w=2.8u l=10.6u
XR8 TAP_N1 TAP_0 VSS rppd w=2.8u l=10.6u
XR9 TAP_0 TAP_P1 VSS rppd w=2.8u l=10.6u
XR10 TAP_P1 TAP_P2 VSS rppd w=2.8u l=10.6u
XR11 TAP_P2 TAP_P3 VSS rppd w=2.8u l=10.6u
XR12 TAP_P3 TAP_P4 VSS rppd w=2.8u l=10.6u
XR13 TAP_P4 TAP_P5 VSS rppd w=2.8u l=10.6u
XR14 TAP_P5 TAP_P6 VSS rppd w=2.8u l=10.6u
XR15 TAP_P6 TAP_P7 VSS rppd w=2.8u l=10.6u
XR16 TAP_P7 top VSS rppd w=2.8u l=10.6u

* tap decoupling
* About 210 fF a tap with its wire. The slowest mode of the line is then
* R_total C_total / pi^2, about 5 ns.
XC1 VSS TAP_N7 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW1 TAP_N7 VSS cparasitic c=20f
XC2 VSS TAP_N6 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW2 TAP_N6 VSS cparasitic c=20f
XC3 VSS TAP_N5 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW3 TAP_N5 VSS cparasitic c=20f
XC4 VSS TAP_N4 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW4 TAP_N4 VSS cparasitic c=20f
XC5 VSS TAP_N3 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW5 TAP_N3 VSS cparasitic c=20f
XC6 VSS TAP_N2 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW6 TAP_N2 VSS cparasitic c=20f
XC7 VSS TAP_N1 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW7 TAP_N1 VSS cparasitic c=20f
XC8 VSS TAP_0 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW8 TAP_0 VSS cparasitic c=20f
XC9 VSS TAP_P1 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW9 TAP_P1 VSS cparasitic c=20f
XC10 VSS TAP_P2 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW10 TAP_P2 VSS cparasitic c=20f
XC11 VSS TAP_P3 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW11 TAP_P3 VSS cparasitic c=20f
XC12 VSS TAP_P4 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW12 TAP_P4 VSS cparasitic c=20f
XC13 VSS TAP_P5 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW13 TAP_P5 VSS cparasitic c=20f
XC14 VSS TAP_P6 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW14 TAP_P6 VSS cparasitic c=20f
XC15 VSS TAP_P7 VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XW15 TAP_P7 VSS cparasitic c=20f

.ends cal_ladder
