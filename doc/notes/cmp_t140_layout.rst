cmp_t140 layout
===============

cmp_t140 is drawn whole (comparator_core, trim and input pair) as one top cell by ``layout/cmp_t140.py``, a gdstk script that writes ``build/layout/cmp_t140.gds`` (``make layout``). Devices are drawn straight from the kit's rules as sticks: one diffusion strip with its contacts, Metal1 columns and poly fingers. The device table at the top of the script holds the finger widths and counts, and it must follow the schematic (``cells/cmp_t140.spice`` and ``cells/comparator_core.spice``) line by line. LVS merges parallel fingers, so a device may be split over several fingers or sticks (XMTB is eight fingers of 4 um, for example).

Floorplan
---------

The cell is 23.5 um by 53.5 um (1260 um2 in the LVS figure). Rows run across it, each with its supply rail and tie on one side, and from the bottom they are:

=======  ======  ==========================================================================
Row      Type    Contents
=======  ======  ==========================================================================
P0       PMOS    trim bit drivers, one stick a bit (B and A inverters share the supply)
N0       NMOS    trim bit drivers
T1       NMOS    trim units, P side on the left, N side on the right
T2       NMOS    trim units, N side on the left, P side on the right, CALEN half units
PR       NMOS    input pair stick with XXP, XLD, XXN and end dummies, XMD and its dummy
                 image, tail switch halves
K        NMOS    latch NMOS and cascodes at the middle, first output inverters (XBN1, XBN3)
R        PMOS    latch PMOS at the middle, first output inverters (XBP1, XBP3), resets
LN       NMOS    input mux, mode and second output inverters, DEC drivers and keepers
LP       PMOS    the same, PMOS side
TL       NMOS    tail bias device XMTB
=======  ======  ==========================================================================

Every terminal leaves its row on a Metal2 stub into the channel on its side, where each net has a Metal3 track at a level chosen in the script. Tracks of one net in different channels are joined by a Metal4 line at a chosen x. VSS and VDD reach every rail from Metal2 straps at the left and right edges. Every NMOS row carries a substrate tie along its whole length and every PMOS row an NWell tie, so no N+ area is more than a row height from a tie (LU.b) and no P+ area is far from an NWell tie (LU.a). Rails are 0.6 um wide and kept at least 0.25 um from other Metal1, which covers the wide-line spacing of M1.e, and no other line is wider than 0.3 um on Metal1 or 0.39 um on Metal2 to Metal4 except the straps, which run alone. The kit's DRC deck that signoff runs checks both rules.

The latch sits at the middle of the K and R rows, which face each other across channel K. Each latch node has its drains on one side of the axis and its gates on the other, so OUTP and OUTN must cross once. They cross in K, on two levels with an empty level between them, and share one level each in E and F, where OUTP is on the right and OUTN on the left. The XP and XN columns of the K row are joined by a Metal1 bar, and the bar's stub runs straight across K on Metal2 to the reset drain above it, so XP and XN have no track. An empty level in E keeps OUTP and OUTN off the VDD track of the cascode gates, and CALENA, which holds still during a conversion, separates OUTP and OUTN from CLK in F. The Metal4 lines of OUTP and OUTN (x = 0.86 um and its mirror) have no other Metal4 line closer than 1 um, centre to centre, along their length.

The ports are labelled on their Metal3 tracks (INP, INN, CALP, CALN, DEC in the top channel, CALEN between LN and LP, CLK over the pair row, VBN above TL, TRIM0 to TRIM4 between the driver rows) and on the supply straps (VDD, VSS).

.. image:: ../cmp_t140_layout.png

The picture is drawn by ``make layout-png`` (``layout/cmp_t140_png.py`` under ``klayout -zz``) from commit 66fbcc9.

Matching
--------

The input pair is one stick of sixteen fingers of 0.625 um by 0.2 um. From the left it holds a dummy, two XLD fingers, XMP, three XMN fingers, the three XXP fingers, three XMN fingers, XMP, the XXN finger and a dummy. XMP, XMN and XXP are symmetric about the cell's axis, and XXP shares its outer columns with XMN's drains. XLD and XXN sit inside the dummies on the XMP drain columns, so the dummies still share a DP column and match their schematic lines (XMDE1, XMDE2). XLD has one finger more than XXN, so the stick is placed half a finger pitch to the left, which keeps XMP, XMN and XXP centred on the cell's axis. The left dummy and XLD share one gate group, tied to the left end column on Metal1.

The trim units form one common-centroid array in rows T1 and T2. Each half row holds one stick per bit (1, 1, 2, 4 and 8 fingers from the middle out); the lower left and upper right halves are the DP units and the other two halves the DN units, so every bit from 1 to 4 has its DP and DN units at the same centroid, and the DN bank is the DP bank mirrored about the vertical axis. Bit 0 has one unit a side, both in T1 either side of the axis, and the CALEN half units sit likewise in T2. All gates of a half row are joined by one poly bar, and DP and DN cross once in the middle (DP on Metal2, DN on Metal3). The cascodes, the latch, the reset devices and the output inverters are placed as mirror images about the same axis, with OUTP's devices on the right where OUTN's were before. XMD has only a dummy image of itself on the left.

Extracted wiring
----------------

``signoff extract signoff/cmp_t140.toml`` (Magic, capacitance only) writes ``build/extracted/cmp_t140.spice``, and ``python3 layout/wiring.py`` sums each net's coupling and ground capacitors in it. The table gives the first drawn cut (commit 44c4a8f), the cell with the neutralised pair before this round of placement (2699d98) and the cell as it now stands (31dae14), with the largest parts of the last.

======  ========  ========  ========  ============================================
Net     44c4a8f   2699d98   31dae14   Largest parts at 31dae14 (fF)
======  ========  ========  ========  ============================================
DP      9.8 fF    10.4 fF   8.9 fF    VSS 3.5, DN 1.8, XP 0.7
DN      11.2 fF   11.1 fF   9.7 fF    VSS 3.4, DP 1.8, TAIL 1.4, XN 0.7
GP      14.4 fF   13.0 fF   12.4 fF   CALP 3.0, INP 2.5, VSS 1.9, GN 1.8
GN      11.3 fF   12.6 fF   11.9 fF   CALN 3.0, INN 2.5, GP 1.8, VSS 1.6
XP      4.8 fF    2.3 fF    1.7 fF    DP 0.7, VSS 0.4, VDD 0.3, OUTN 0.3
XN      5.1 fF    2.3 fF    1.7 fF    DN 0.7, VSS 0.4, OUTP 0.3, VDD 0.3
OUTP    9.1 fF    6.3 fF    4.3 fF    OUTN 1.1, VDD 1.0, VSS 0.8, CLK 0.4
OUTN    9.4 fF    5.3 fF    4.2 fF    OUTP 1.1, VDD 1.0, VSS 0.8, CLK 0.4
TAIL    9.1 fF    9.4 fF    9.0 fF    TAILB 4.9, VSS 1.9, DN 1.4
DEC     6.5 fF    6.1 fF    6.2 fF    DECB 1.6, TAILB 1.4, OPA 1.1, VSS 1.0
======  ========  ========  ========  ============================================

The ground part on DP and DN comes largely from the trim array, which no placement of the other devices changes. The kit's Magic coefficients put about 1.7 fF a side in the poly bars that join the unit gates alone. GP and GN carry the mux drains, whose columns sit side by side with INP, INN, CALP and CALN, so that wiring loads the input rather than the decision. The coupling between parallel lines is large in this kit's extraction (from its Magic coefficients, about 0.1 fF/um for Metal3 tracks 0.4 um apart and 0.16 fF/um for Metal4 lines 0.3 um apart), so most of the gain came from moving lines apart rather than from shortening them.

Decision time on the extracted cell
-----------------------------------

``signoff run signoff/cmp_t140.toml -j 2`` on commit 66fbcc9 passes DRC, LVS, extraction and its planted fault, and leaves the decision row open at ss_cold:

==========  ==============  ============================  ============================
Corner      decision_ns     Threshold after a 0 (mV)      Threshold after a 1 (mV)
==========  ==============  ============================  ============================
tt          0.598           158.6                         157.5
ss_cold     0.917           132.7                         127.1
ss_hot      0.799           163.2                         157.7
ff_cold     0.472           159.7                         159.4
==========  ==============  ============================  ============================

The slow corners were run after each step with ``signoff sim signoff/cmp_t140.toml decision --corner ss_cold -j 1 --out build/signoff/lay_dec_ss`` and the same at ss_hot. The schematic of commit 2699d98 (``--schematic``) gives the floor without wiring.

==========================================================  ==============  ==============
Commit                                                      ss_cold (ns)    ss_hot (ns)
==========================================================  ==============  ==============
2699d98, schematic                                          0.666           0.626
2699d98, neutralised pair drawn                             none (1)        0.920
b5f7f2c, latch spread, links moved, XP and XN on bars       0.965           0.827
368fa3d, latch halves swapped, one crossing in K            0.955           0.819
48eec85, XP and XN straight across K                        0.918           0.808
66fbcc9 (layout of 31dae14), signoff run                    0.917           0.799
==========================================================  ==============  ==============

(1) The outputs had not split when CLK fell, 0.95 ns after the edge, so the post script printed no time.

The thresholds after a 0 and after a 1 differ by 5.6 mV at ss_cold and 5.5 mV at ss_hot, against 1 mV on the schematic, and the slower of the two priors sets the decision time at the slow corners. The cause is an incomplete reset of DP and DN (next section).

Trim on the extracted cell
--------------------------

The trim testbench of signoff/albrix.toml was run on the extracted cell of commit 66fbcc9 at ss_cold and ff_cold (``signoff sim signoff/albrix.toml trim --corner ss_cold -j 1 --out build/signoff/lay_trim_ss``, and the same at ff_cold, about 40 minutes each). cmp_t000 and the bias are simulated from their schematics in that bench. The specification's step window is 3 to 6 mV and each range must be at least 45 mV.

=============================  ==============  ==============
Figure                         ss_cold         ff_cold
=============================  ==============  ==============
Smallest step (mV)             2.09 (fails)    3.97
Largest step (mV)              3.47            5.47
Range down from code 16 (mV)   36.6 (fails)    65.3
Range up from code 16 (mV)     32.7 (fails)    59.8
CALEN share of a unit          0.503 to 0.526  0.506 to 0.525
Threshold at code 16, prior 0  132.68 mV       159.71 mV
Threshold at code 16, prior 1  127.06 mV       159.41 mV
=============================  ==============  ==============

At ss_cold the steps are too small, as the design review expected once DP carried its drawn wiring (finding W4): the step goes as the unit's capacitance over the whole capacitance on DP, so the same cut of DP and DN wiring that the decision time needs would also raise the step. The ranges fail with the steps, and the code-16 thresholds repeat the prior spread of the decision bench.

Trim unit 0.25 um long
----------------------

The figures above were taken with trim units 0.23 um long. The schematic's unit then became 0.25 um long (commit 7f6a0d0, comparator note), so ``UNIT`` and ``HALF_UNIT`` in the script followed it, and the TA4 link between the driver channels moved from x = -3.6 um to -4.0 um, where the TA1 link of the wider array no longer runs next to it. DRC, LVS and pex pass on the merged tree (``signoff run signoff/cmp_t140.toml --only drc,lvs,pex``). The extracted figures with the longer unit are those of the CI run in the README.

Layout failures met
-------------------

DRC, first run
    Forty-four Metal1 columns of single-contact devices were below the 0.09 um2 minimum area (M1.d), so they are now extended toward the rail. Via1 and Via2 landings at the DP and DN crossing and at the rail ends had no 0.05 um endcap (M2.c1, M3.c1, V1.c1). Off-grid stick positions made contacts and vias 5 nm off square (CntB.h1, V2.a), so every stick origin and via centre is snapped to the 5 nm grid. A Metal1 bar that joined the TAIL columns came 0.16 um from the drain columns (M1.b) and was moved down with the rail. Two gate stubs of one net that met a track 20 nm apart drew two overlapping vias, so stubs of one net share a via.

Wiring far above the estimate
    The first extraction gave 10.8 fF on DP with 2.6 fF to DN and 1.2 fF to CALENA, and 2.8 fF between DN and TAIL. The TAIL columns of the pair had Metal2 stubs beside every DN stub, the CALENA link ran next to the DP link, and DP, DN and TAIL had adjacent Metal3 tracks. TAIL is now joined by a Metal1 bar under the pair, the CALEN links moved to the left edge and the DP and DN tracks have empty levels between them, which brought DP to 9.8 fF. The rest needs another floorplan (see below).

Decision too slow at ss_cold
    With 9 to 11 fF on DP, DN, OUTP and OUTN the extracted cell of commit 44c4a8f did not decide within the 0.95 ns clock phase at ss_cold. Cause: the latch NMOS sat at the ends of the pair row and the latch PMOS in the row above, so each output ran across the cell and past CLK. Commit 04c092a put the latch at the middle of its own two rows and stacked the trim units under shorter poly bars, and commit bce5ac2 put the first output inverters beside the latch.

Outputs loaded by their neighbours
    After the neutralised pair was drawn (2699d98) the cell still missed 0.8 ns at both slow corners. The wiring was lower than before, but OUTP and OUTN had 1.4 fF between them, and the DP and DN links ran 0.31 um beside the OUTP and OUTN links for about 4 um (0.7 fF each). We measured where the time went with ngspice on the ss_hot deck that ``signoff sim`` wrote for 2699d98, with the wiring capacitors of some nets deleted from its netlist. Without OUTP and OUTN wiring the decision took 0.635 ns instead of 0.920 ns, without DP and DN wiring 0.748 ns, without XP and XN wiring 0.856 ns, and without only the 1.4 fF between OUTP and OUTN 0.766 ns. The latch drains were then spread to 1.2 um, the links of DP, DN, GP, GN, CALP, CALN, CLK and the buffer outputs moved at least 1 um from the output links (b5f7f2c), the latch halves swapped so that the outputs cross only once (368fa3d), and XP and XN joined without tracks (48eec85). OUTP and OUTN fell to 4.3 fF and 4.2 fF, and ss_hot now meets the row with 1 ps to spare.

DP and DN not reset at ss_cold
    The same kind of run at ss_cold on commit 368fa3d, with the search replaced by the thresholds it had found and DP and DN saved, shows DP and DN still 13 to 20 mV apart and below VDD just before the next edge. The previous decision leaves the side that fell further lower, and the 0.5 um reset devices do not recharge about 30 fF from ground within the 1.05 ns that CLK is low. This is where the prior spread of 5.6 mV comes from, and the slower prior sets the ss_cold time. On commit b5f7f2c, deleting the DP and DN wiring from the netlist brought ss_cold from 0.965 ns to 0.774 ns and the prior spread to 2.4 mV, and deleting the OUTP and OUTN wiring brought it to 0.660 ns. Not fixed yet: the reset devices belong to comparator_core, so the fix must come from less DP and DN capacitance (open items).

Trim step below 3 mV at ss_cold
    On the extracted cell of commit 66fbcc9 the smallest step at ss_cold is 2.09 mV and both ranges are under 45 mV (table above). Cause: about 9 fF of wiring on DP and DN beside the trim bank dilutes each unit. Not fixed yet, for the same reason and with the same remedy as the ss_cold decision time.

Open items
----------

The decision row is still unmet at ss_cold (0.917 ns against 0.8 ns), and the trim step and ranges fail there too (2.09 mV, 36.6 mV and 32.7 mV). The remaining DP and DN wiring is the first target: the trim poly bars (3.5 fF a side), the DP and DN links from D to K, which cross the pair row and channel E (about 10 um of Metal4 each), and the 1.8 fF between DP and DN. OUTP and OUTN still carry 1.1 fF to each other and 1.0 fF to VDD. A floorplan with the cascodes directly over the pair drains should remove most of the Metal4 on DP and DN. Wider reset devices for DP and DN were then drawn (1 um and 1.5 um, with and without a wider latch and tail). They remove most of the prior spread, but the extra drain on DP and DN slows the decision further, so none went in (comparator note, section Decision time of 0.94 ns at ss_cold on the drawn cell).

In the converter's configuration, with the 0.25 um unit and the undrawn comparators at 9.3 fF on DP and DN, the clean-clone run of 934d32b (``bash .ci/run``, stopped during the residual bench's ss_hot samples) gave a decision time of 0.936 ns at ss_cold and 0.811 ns at ss_hot, thresholds after a 0 and after a 1 of 133.9 and 127.5 mV at ss_cold, and a smallest trim step of 2.25 mV at ss_cold (3.00 mV at ss_hot). Five of the first 33 ss_cold residual samples were above 5 mV and two had a decision still between logic levels at the next evaluation. The ramp held 16 codes, no reversal and transitions within 4.25 mV at every corner, with DEC at most 0.979 ns after CLKD at ss_cold. Every one of these misses traces back to DP and DN: their wiring and their incomplete reset at the slow corners.

