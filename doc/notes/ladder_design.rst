Calibration ladder
==================

The ladder is sixteen rppd segments of about 2 kohm (w=2u, l=15.2u) between REFP
(0.88 V) and REFN (0.72 V), so each segment drops 10 mV and 5 uA flows while
LADEN is high. Both ends are switched by transmission gates. Every tap carries an
NMOS gate capacitor (w=8u, l=2u) and an estimated 20 fF of wire, about 210 fF in
all. LADEN is buffered inside the cell, and with LADEN low both gates are off and
the ladder floats.

Sizing
------

A series resistance at the ends scales every tap difference, so the ladder
resistance was chosen against the reference source first. With 10 ohm at each
end a 4 kohm ladder would already lose 0.5 % (0.7 mV on the 140 mV pair), which
is why the ladder is 32 kohm. At ss_cold the NMOS of each gate is nearly off
between 0.72 and 0.88 V, so the PMOS (w=320u) carries the current. Its n-well
is tied to the reference pin to remove the body effect. The remaining gain error
is about 0.15 %.

The settling time of the slowest tap sets the logic's N_SETTLE. The slowest mode
of the line is R_total C_total / pi^2, about 10 ns. From discharged taps, every
tap is within 0.1 mV of its final value about 110 ns after LADEN rises. The tap
pair differences, which are all that a trim sees, settle faster (within 0.05 mV
in 46 ns at ss_hot) because the slowest mode is common to both taps of a pair,
so the logic waits 26 cycles of 2 ns.

Results
-------

From a development configuration with the same cells and options as the
project's, schematic. In the project the bench runs as ``signoff sim
signoff/albrix.toml ladder --corner CORNER``.

=========  ==============  ==========  =========  ==============  ========  ============
Corner     tap_error_mv    tap0_v      settle_ns  pair_settle_ns  n_settle  ladder_off_na
=========  ==============  ==========  =========  ==============  ========  ============
tt         0.204           0.79996     102.2      41.6            52        1.76
ss_cold    0.226           0.8         109.3      43.7            55        2.08
ss_hot     0.214           0.8         110.0      46.1            55        2.58
ff_cold    0.196           0.79988     94.7       37.2            48        1.62
=========  ==============  ==========  =========  ==============  ========  ============

tap_error_mv is the worst error of TAP_Pk minus TAP_Nk against k times 20 mV,
always the 140 mV pair, and always low. Ten mismatch samples at ss_cold
(``--samples 10``) gave 0.19 to 0.30 mV, inside the 0.5 mV budget.

Not covered yet
---------------

The bench has no comparator load, so the tap kick during calibration is not
measured here. It belongs in the residual bench with the real comparators.

Failures met
------------

- A 10u transmission gate measured 1.1 kohm at 0.72 V and ss_cold, because the
  NMOS is off and the PMOS sees body effect. Fixed by tying the PMOS well to the
  reference pin and widening it to 320u.
- The first settling figure read 297 ns. The last crossing was taken after
  LADEN fell and the taps decayed. The measure is now windowed to the enable
  period.
- Rerunning a generated deck by hand outside signoff failed with an undefined
  res_rppd model, because rppd needs the kit's r3_cmc OSDI model loaded.
