* Shared part of the cmp_tNNN comparators
* The input pair and its charge-balance devices live in each cmp_tNNN, on GP GN DP DN TAIL.

.subckt comparator_core INP INN CALP CALN CALEN CLK VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DEC
+ GP GN DP DN TAIL XP XN OUTP OUTN VDD VSS tail=32
*.PININFO INP:I INN:I CALP:I CALN:I CALEN:I CLK:I VBN:I TRIM0:I TRIM1:I TRIM2:I TRIM3:I TRIM4:I DEC:O GP:B GN:B DP:B DN:B TAIL:B XP:B XN:B OUTP:B OUTN:B VDD:B VSS:B

* mode buffers
XICB CALENB CALEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives eight mux gates
XICBN CALENB CALEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XICA CALENA CALENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XICAN CALENA CALENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* input mux
* The PMOS half does most of the work at the 0.8 V common mode. Together the
* pair is about 0.9 to 1.6 kohm at tt and 1.2 to 2.7 kohm at ss_cold (gate at
* 0.87 and 0.73 V), so a gate settles with a time constant near 80 ps at ss_cold.
XMSPN INP CALENB GP VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ minimum length for low on-resistance
XMSPP INP CALENA GP VDD sg13_lv_pmos w=4u l=0.13u ng=4 $ twice the NMOS for hole mobility
XMSNN INN CALENB GN VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMSNP INN CALENA GN VDD sg13_lv_pmos w=4u l=0.13u ng=4
XMCPN CALP CALENA GP VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ same as the signal side, so taps see the same path
XMCPP CALP CALENB GP VDD sg13_lv_pmos w=4u l=0.13u ng=4
XMCNN CALN CALENA GN VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMCNP CALN CALENB GN VDD sg13_lv_pmos w=4u l=0.13u ng=4

* biased tail
XMTB TAILB VBN VSS VSS sg13_lv_nmos w={tail*1u} l=0.5u ng={tail} $ units of about 11 uA from tail_bias, 32 for 0.7 ns at ss_cold on the schematic
XMTS TAIL CLK TAILB VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ wide, so the bias device stays out of triode at ss_cold

* cascode isolation
* Gates sit on VDD. The latch nodes regenerate behind these devices, so their
* fast swing reaches the input gates only through two overlap capacitances.
XMKP XP VDD DP VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ twice the latch NMOS, small drop at 160 uA
XMKN XN VDD DN VSS sg13_lv_nmos w=2u l=0.13u ng=2

* latch
XMLNP OUTN OUTP XP VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ regeneration gm against about 8 fF
XMLNN OUTP OUTN XN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMLPP OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ restores the winning output only
XMLPN OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset
* DP and DN have their own reset devices, since through the cascodes they
* would recharge only in subthreshold.
XMRON OUTN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ full reset well inside 1 ns
XMROP OUTP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRXP XP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRXN XN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMRDP DP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ leaves DP and DN 13 to 20 mV short at ss_cold with drawn wiring
XMRDN DN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* trim bit buffers
* Driver widths follow the units they drive (0.2 um of NMOS a unit), because
* the varactor channels return their charge through them while DP and DN fall.
XIT0B TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XIT0BN TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XIT0A TA0 TB0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XIT0AN TA0 TB0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XIT1B TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XIT1BN TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XIT1A TA1 TB1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XIT1AN TA1 TB1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XIT2B TB2 TRIM2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XIT2BN TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XIT2A TA2 TB2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XIT2AN TA2 TB2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XIT3B TB3 TRIM3 VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2
XIT3BN TB3 TRIM3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
XIT3A TA3 TB3 VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2
XIT3AN TA3 TB3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
XIT4B TB4 TRIM4 VDD VDD sg13_lv_pmos w=6.4u l=0.13u ng=4
XIT4BN TB4 TRIM4 VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=4
XIT4A TA4 TB4 VDD VDD sg13_lv_pmos w=6.4u l=0.13u ng=4
XIT4AN TA4 TB4 VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=4

* trim varactors
* A unit is inverted (full gate capacitance) while its channel side is low and
* depleted while it is high. Bit b puts 2^b units on DP when set and on DN when
* clear, so the node loads do not depend on the code.
* The unit is long for its area because its overlap capacitance does not switch
* (C(V) in doc/tables/trim_varactor_cv.csv).
XVP0 TB0 DP TB0 VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 $ unit, 3.0 to 3.6 mV at ss_cold and 5.1 to 5.9 mV at ff_cold on the schematic
XVN0 TA0 DN TA0 VSS sg13_lv_nmos w=0.3u l=0.25u ng=1
XVP1 TB1 DP TB1 VSS sg13_lv_nmos w=0.6u l=0.25u ng=2
XVN1 TA1 DN TA1 VSS sg13_lv_nmos w=0.6u l=0.25u ng=2
XVP2 TB2 DP TB2 VSS sg13_lv_nmos w=1.2u l=0.25u ng=4
XVN2 TA2 DN TA2 VSS sg13_lv_nmos w=1.2u l=0.25u ng=4
XVP3 TB3 DP TB3 VSS sg13_lv_nmos w=2.4u l=0.25u ng=8
XVN3 TA3 DN TA3 VSS sg13_lv_nmos w=2.4u l=0.25u ng=8
XVP4 TB4 DP TB4 VSS sg13_lv_nmos w=4.8u l=0.25u ng=16
XVN4 TA4 DN TA4 VSS sg13_lv_nmos w=4.8u l=0.25u ng=16

* calibration half unit
XVPC CALENA DP CALENA VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 $ half unit at minimum width, on DP while CALEN is low
XVNC CALENB DN CALENB VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 $ on DN while CALEN is high

* output buffers
* The first inverter a side keeps the latch drivers off OUTP and OUTN, because
* a gate whose channel depends on the held state would load its node
* differently after each decision.
* The second inverter gives the active-low drive for the PMOS latch drivers.
XBP1 OPB OUTP VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 $ light load on the latch outputs
XBN1 OPB OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP2 OPA OPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ its rise only turns a driver off, so it is small
XBN2 OPA OPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ its fall turns the 1.6u PMOS driver on, the timed edge
XBP3 ONB OUTN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XBN3 ONB OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP4 ONA ONB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as XBP2
XBN4 ONA ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XBN2

* set-reset latch
* DEC is pulled down straight from OPB, two stages after OUTP falls, and pulled
* up from ONA, three stages after OUTN falls; DECB mirrors this. A weak pair of
* cross-coupled inverters holds the state while CLK is low.
XSDU DEC ONA VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives one flop input and its wire
XSDD DEC OPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XSBU DECB OPA VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ same as the DEC side, so both inverter chains see one load
XSBD DECB ONB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XKDP DEC DECB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ keeper, about eight times weaker than the drivers
XKDN DEC DECB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XKBP DECB DEC VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XKBN DECB DEC VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

.ends comparator_core

* Estimated wire loads of a comparator that is not drawn yet
* A drawn cell takes its wiring from extraction instead, so this is a
* separate subcircuit that each schematic-only cell instantiates.
* DP and DN carry the mean of the drawn cmp_t140's extracted totals (8.9 and
* 9.7 fF, cmp_t140 layout note), mostly the poly bars of the trim gates and
* the links to the cascodes, which every size would draw alike. The other
* nets keep the first estimate and sit below the drawn cell's figures.
.subckt comparator_wires GP GN DP DN TAIL XP XN OUTP OUTN DEC VSS
*.PININFO GP:B GN:B DP:B DN:B TAIL:B XP:B XN:B OUTP:B OUTN:B DEC:B VSS:B
XCWGP GP VSS cparasitic c=2f
XCWGN GN VSS cparasitic c=2f
XCWDP DP VSS cparasitic c=9.3f
XCWDN DN VSS cparasitic c=9.3f
XCWXP XP VSS cparasitic c=1.5f
XCWXN XN VSS cparasitic c=1.5f
XCWOP OUTP VSS cparasitic c=1f
XCWON OUTN VSS cparasitic c=1f
XCWT TAIL VSS cparasitic c=1f
XCWD DEC VSS cparasitic c=1f
.ends comparator_wires
