Logic simulation traps
======================

These are the faults we met while bringing up the logic in Icarus and in
ngspice, with the fix for each.

Wide ports hang d_cosim on Icarus
---------------------------------

A wrapper with one 83-bit output hung ngspice at the first output change.
The Icarus shim keeps each port in one 32-bit word and builds its bit mask
with a shift by the port width less one, so bits above 31 are lost and some
bits of the first word are never cleared from the change mask. We split the
outputs into ports of 8 and 25 bits. The deck still lists them as one
vector, most significant bit first.

The vvp path is lower-cased
---------------------------

ngspice lower-cases the string in ``sim_args``, so a path with capitals is
not found, and an environment variable in it is not expanded. A missing vvp
only gives a warning and the outputs stay at 0, so every bench must check
that cal_done rose.

Kit cell models in Icarus
-------------------------

Icarus stops on the edge-sensitive ``ifnone`` paths in the kit's
specify blocks. Compiling with ``-gno-specify`` works and leaves only notes,
which ``rtl.mk`` filters.

$isunknown on a concatenation
-----------------------------

Icarus 13 returned 1 from ``$isunknown`` on a concatenation of known
signals, so the testbench flagged every output as unknown. The check uses
a reduction XOR compared with ``1'bx`` instead.

Stand-in latches stuck at unknown
---------------------------------

The d_dff set and reset inputs are active high. Tying them to a pull-up held
every stand-in decision at unknown, and the search ended with unknown trims.
They are tied to a pull-down.
