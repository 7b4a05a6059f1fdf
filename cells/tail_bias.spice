* tail_bias: mirror of the 10 uA bias with a large VBN decoupling capacitor

.subckt tail_bias IBIAS VBN VDD VSS
*.PININFO IBIAS:I VBN:O VDD:B VSS:B

* diode, a tenth narrower than one finger of the comparator tails (w=1u l=0.5u)
* Each tail unit then carries about 11 uA, 350 uA a comparator, because at
* 320 uA the drawn cmp_t140 missed 0.8 ns at ss_cold on the real CLKA edge.
XM1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.9u l=0.5u ng=1
XW1 IBIAS VSS cparasitic c=5f

* about 1 kohm, so the tail kick stays off the IBIAS pin
XR1 IBIAS VBN VSS rppd w=1u l=3.7u

* decoupling
* Tails of 8 units returned about 4 fC each to VBN at the evaluation edge. The
* comparators' tails have 32 units, taken here as twice that, so a 1 mV dip
* for fifteen of them needs about 110 pF. An NMOS gate is used because VBN
* sits near 0.45 V, already in inversion at every corner, and is referenced to
* VSS like the tails.
* Fingers are kept at l=1u so the channel charges in a small part of the edge.
XC1 VSS VBN VSS VSS sg13_lv_nmos w=10000u l=1u ng=1000

* VBN route along the comparator row
XW2 VBN VSS cparasitic c=30f

.ends tail_bias
