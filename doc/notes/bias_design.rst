Tail bias
=========

The 10 uA from IBIAS flows into a diode-connected device of w=0.9u, l=0.5u, a
tenth narrower than one finger of the comparator tails (w=1u, l=0.5u). Each
tail finger therefore carries about 11 uA, and a 32-unit tail about 350 uA.
The diode was a full unit until the decision bench moved onto the real CLKA
edge, where the drawn cmp_t140 took 0.805 ns at ss_cold (comparator note,
Design failures met). VBN is taken from the diode through
about 1 kohm of rppd and is decoupled by a 5000 um2 NMOS gate capacitor
(w=5000u, l=1u, 500 fingers) to VSS, about 55 pF.

The tails return charge to VBN at each clock edge. In the bench fifteen stand-in
tails (k=8 units, a 2u clocked switch, a 30 fF common source and a precharged
integrating node) put about 4 fC each onto VBN at the evaluation edge. VBN moves
up there, not down, because the bias device leaves triode and its drain rises.
With a 110 fF capacitor the excursion was 66 mV, so the capacitor was sized for
about 65 fC at 1 mV. The charge grows with the tail width, so a tail of k=16
would need about twice the capacitance for the same excursion.

Because the diode's 1/gm and the 1 kohm drive 55 pF, VBN takes a few microseconds
to settle after IBIAS starts. The system must hold reset that long.

Results
-------

From a development configuration with the same cells and options as the
project's, schematic (``signoff sim signoff/albrix.toml bias --corner CORNER``
in the project), with the first cut's unit diode. The narrower diode raises VBN
by 11 mV at ss_cold (0.540 V against 0.529 V) and leaves the excursion at
0.91 mV (0.94 mV before), from the same command on commit a8e7290 and its parent.
vbn_dip_mv is the largest excursion of VBN in either direction during the
evaluation half period, as a magnitude.

=========  ======  ==========
Corner     vbn_v   vbn_dip_mv
=========  ======  ==========
tt         0.462   0.79
ss_cold    0.529   0.66
ss_hot     0.501   0.81
ff_cold    0.422   0.80
=========  ======  ==========

Tails of 32 units
-----------------

The comparators' tails grew from 16 to 32 units in their second cut, which
roughly doubles the charge that each returns to VBN. The capacitor was doubled
to 10000 um2 (about 110 pF), and the bench's stand-in tails now use the same
tail_load subcircuit as the comparator benches, with 32 units and an 8 um
clocked switch. ``signoff sim signoff/albrix.toml bias --corner tt`` then gave
a VBN excursion of 1.16 mV, against the 1 mV budget of the design review. The
table above is from the first cut with 8-unit stand-ins and 55 pF.

Failures met
------------

- A first decoupling capacitor of 110 fF gave a 66 mV step at the evaluation
  edge and 20 mV at the reset edge. Fixed by the 55 pF capacitor.
