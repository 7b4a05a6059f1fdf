Calibration ladder
==================

The ladder is sixteen rppd segments of about 1 kohm (w=2.8u, l=10.6u) between
REFP (0.88 V) and REFN (0.72 V), so each segment drops 10 mV and about 10 uA
flows while LADEN is high. Both ends are switched by transmission gates. Every tap carries an
NMOS gate capacitor (w=8u, l=2u) and an estimated 20 fF of wire, about 210 fF in
all. LADEN is buffered inside the cell, and with LADEN low both gates are off and
the ladder floats.

Sizing
------

A series resistance at the ends scales every tap difference, so the ladder
resistance was chosen against the reference source first. With 10 ohm at each
end a 4 kohm ladder would already lose 0.5 % (0.7 mV on the 140 mV pair). The
first ladder was 32 kohm (2 kohm segments, 5 uA). It was halved to 16 kohm so
that the taps settle in half the time, which shortens the start-up and every
whole-converter simulation by ten cycles, at 0.1 % more gain error from the
reference source. At ss_cold the NMOS of each gate is nearly off between 0.72
and 0.88 V, so the PMOS carries the current. Its n-well is tied to the reference
pin to remove the body effect, and it was widened with the ladder's current
(w=640u), so the switches still take about 0.1 %. The whole gain error is about
0.2 % (0.29 to 0.30 mV on the 140 mV pair). The segments keep the area of the
first ones, and with it their mismatch.

The slowest mode of the line is R_total C_total / pi^2, about 5 ns. From
discharged taps, every tap is within 0.1 mV of its final value about 58 ns after
LADEN rises. The tap pair differences, which are all that a trim sees, settle
faster (within 0.05 mV in 26.2 ns at ss_hot) because the slowest mode is common
to both taps of a pair, so the logic waits 16 cycles of 2 ns.

Results
-------

From ``signoff sim signoff/albrix.toml ladder --corner CORNER`` on the 16 kohm
ladder, schematic.

=========  ==============  ==========  =========  ==============  ========  =============  ============
Corner     tap_error_mv    tap0_v      settle_ns  pair_settle_ns  n_settle  ladder_on_ua   ladder_off_na
=========  ==============  ==========  =========  ==============  ========  =============  ============
tt         0.288           0.79999     53.5       23.1            27        9.94           0.75
ss_cold    0.304           0.80002     58.2       25.2            30        9.10           0.49
ss_hot     0.291           0.80001     58.3       26.2            30        8.96           0.91
ff_cold    0.287           0.79995     49.2       20.3            25        11.09          1.17
=========  ==============  ==========  =========  ==============  ========  =============  ============

tap_error_mv is the worst error of TAP_Pk minus TAP_Nk against k times 20 mV,
always the 140 mV pair, and always low. n_settle is the bench's count for every
tap within 0.1 mV, which the logic does not need. Ten mismatch samples at
ss_cold (``--samples 10``) gave 0.27 to 0.36 mV, inside the 0.5 mV budget, and
pair settling times of 19.6 to 28.3 ns, inside the 32 ns that the logic waits.
The 32 kohm ladder had given 0.196 to 0.226 mV and pair settling times of 37.2
to 46.1 ns at the four corners.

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
- With the 16 kohm ladder and its 640u switches, one of the model bench's
  threshold decks at ff_cold (fine4, eight ladders with their comparators)
  stopped at the first time point of its first transient ("timestep too small",
  with tail_bias's rppd warning beyond its vmax), and the model printed no
  figure. The same deck ran with the 32 kohm ladder, and also with the new
  segments and the old switches. ``.option itl4=50`` did not help. The model
  bench's ladder decks now set ``rshunt=1e12``, which let that deck run to the
  end.
