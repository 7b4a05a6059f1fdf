cmp_t140 layout
===============

cmp_t140 is drawn whole (comparator_core, trim and input pair) as one top cell by ``layout/cmp_t140.py``, a gdstk script that writes ``build/layout/cmp_t140.gds`` (``make layout``). Devices are drawn straight from the kit's rules as sticks: one diffusion strip with its contacts, Metal1 columns and poly fingers. The device table at the top of the script holds the finger widths and counts, and it must follow the schematic (``cells/cmp_t140.spice`` and ``cells/comparator_core.spice``) line by line. LVS merges parallel fingers, so a device may be split over several fingers or sticks (XMTB is eight fingers of 4 um, for example). signoff's extraction keeps every drawn finger as a device of its own, so the number of fingers sets what the extracted cell costs at each time point of a simulation (section Fewer fingers).

Floorplan
---------

The cell is 23.2 um by 54.3 um (1262 um2 in the LVS figure). Rows run across it, each with its supply rail and tie on one side, and from the bottom they are:

=======  ======  ==========================================================================
Row      Type    Contents
=======  ======  ==========================================================================
P0       PMOS    trim bit drivers, one stick a bit (B and A inverters share the supply),
                 one finger a device, two for bit 4, up to 3.2 um wide
N0       NMOS    trim bit drivers, as P0, up to 1.6 um wide
T1       NMOS    trim units, P side on the left, N side on the right
T2       NMOS    trim units, N side on the left, P side on the right, CALEN half units
PR       NMOS    input pair stick with XXP, XLD, XXN and end dummies, XMD and its dummy
                 image, tail switch halves in 1 um fingers
K        NMOS    first output inverters (XBN1, XBN3) at the middle, latch NMOS and cascodes
                 either side, rail and tie toward E
R        PMOS    first output inverters (XBP1, XBP3) at the middle, latch PMOS either side,
                 resets, rail and tie toward F
LN       NMOS    input mux, mode and second output inverters, DEC drivers and keepers
LP       PMOS    the same, PMOS side
TL       NMOS    tail bias device XMTB
=======  ======  ==========================================================================

Every terminal leaves its row on a Metal2 stub into the channel on its side, where each net has a Metal3 track at a level chosen in the script. Tracks of one net in different channels are joined by a Metal4 line at a chosen x. VSS and VDD reach every rail from Metal2 straps at the left and right edges. Every NMOS row carries a substrate tie along its whole length and every PMOS row an NWell tie, so no N+ area is more than a row height from a tie (LU.b) and no P+ area is far from an NWell tie (LU.a). Rails are 0.6 um wide and kept at least 0.25 um from other Metal1, which covers the wide-line spacing of M1.e, and no other line is wider than 0.3 um on Metal1 or 0.39 um on Metal2 to Metal4 except the straps, which run alone. The kit's DRC deck that signoff runs checks both rules.

The latch and the first output inverters sit at the middle of the K and R rows, which face each other across channel K with their drain columns. These two rows carry their rail and tie on the far side, beyond the gate pads, so channel K holds no supply and is 2.25 um high. Every gate on OUTP or OUTN is one poly line that runs straight across channel K from its NMOS finger in K to its PMOS finger in R, as in a standard-cell inverter (x = 0.255 um for the inverters and 1.465 um for the latch, and their mirrors). Each line is contacted on a Metal1 bar in the middle of the channel, OUTN's bar 1.05 um above the K row and OUTP's 0.7 um higher, and each bar runs across the axis to the drain stub of its own net. That is where OUTP and OUTN cross, once, as they must, since each latch node has its drains on one side of the axis and its gates on the other. The reset drains of OUTP and OUTN reach their drain stubs on one Metal3 level between the bars, so XP and XN see the two outputs alike. OUTP and OUTN have no track and no Metal4 line. The XP and XN bars of the K row reach out under the XP and XN reset drains, and their stubs run straight across K on Metal2, so XP and XN have no track either. In the K and R rows a rail column runs out between the gate pads, so a gate beside one has a narrow pad moved 0.14 um away from it.

DP and DN each have one Metal4 line (x = 1.9 um and its mirror) from the trim crossing in channel M past their tracks in D to their tracks in K. In D the DN track lies above DP's, next to the pair row, so the DN stubs from the middle of the pair do not cross the DP track, and two empty levels keep DP off TAIL. The tail switch is drawn in 1 um fingers, which keeps the pair row 1 um high and the DP and DN lines short.

The ports are labelled on their Metal3 tracks (INP, INN, CALP, CALN, DEC in the top channel, CALEN between LN and LP, CLK over the pair row, VBN above TL, TRIM0 to TRIM4 between the driver rows) and on the supply straps (VDD, VSS).

.. image:: ../cmp_t140_layout.png

The picture is drawn by ``make layout-png`` (``layout/cmp_t140_png.py`` under ``klayout -zz``) from commit d1bf868.

Matching
--------

The input pair is one stick of sixteen fingers of 0.625 um by 0.2 um. From the left it holds a dummy, two XLD fingers, XMP, three XMN fingers, the three XXP fingers, three XMN fingers, XMP, the XXN finger and a dummy. XMP, XMN and XXP are symmetric about the cell's axis, and XXP shares its outer columns with XMN's drains. XLD and XXN sit inside the dummies on the XMP drain columns, so the dummies still share a DP column and match their schematic lines (XMDE1, XMDE2). XLD has one finger more than XXN, so the stick is placed half a finger pitch to the left, which keeps XMP, XMN and XXP centred on the cell's axis. The left dummy and XLD share one gate group, tied to the left end column on Metal1.

The trim units form one common-centroid array in rows T1 and T2. Each half row holds one stick per bit (1, 1, 2, 4 and 8 fingers from the middle out); the lower left and upper right halves are the DP units and the other two halves the DN units, so every bit from 1 to 4 has its DP and DN units at the same centroid, and the DN bank is the DP bank mirrored about the vertical axis. Bit 0 has one unit a side, both in T1 either side of the axis, and the CALEN half units sit likewise in T2. All gates of a half row are joined by one poly bar, and DP and DN cross once in the middle (DP on Metal2, DN on Metal3). The two rows stand 1.5 um apart, because their poly bars face each other across channel M and at 1 um they coupled DP to DN by about 0.4 fF. The cascodes, the latch, the reset devices and the output inverters are placed as mirror images about the same axis. The right half holds the devices with their gates on OUTP (XMLNP, XMLPP, XBN1, XBP1) with OUTN's drains, XMKP and the resets of OUTN, XP and DP, and the left half their images. XMD has only a dummy image of itself on the left.

Extracted wiring
----------------

``signoff extract signoff/cmp_t140.toml`` (Magic, capacitance only) writes ``build/extracted/cmp_t140.spice``, and ``python3 layout/wiring.py`` sums each net's coupling and ground capacitors in it. The table gives the first drawn cut (commit 44c4a8f), the cell with the neutralised pair before the first round of placement (2699d98), the end of that round (31dae14), the same placement with the 0.25 um trim unit (5547c8e) and the cell as it now stands (295fac1), with the largest parts of the last. The last column comes from the netlist that ``signoff run signoff/cmp_t140.toml -j 2`` extracted on 295fac1 (``build/signoff/cmp_t140/netlists/cmp_t140.spice``).

======  ========  ========  ========  ========  ========  ==================================
Net     44c4a8f   2699d98   31dae14   5547c8e   295fac1   Largest parts at 295fac1 (fF)
======  ========  ========  ========  ========  ========  ==================================
DP      9.8 fF    10.4 fF   8.9 fF    9.0 fF    8.3 fF    VSS 4.1, DN 1.1, TAIL 0.6, XP 0.5
DN      11.2 fF   11.1 fF   9.7 fF    9.9 fF    8.2 fF    VSS 3.4, DP 1.1, TAIL 0.9, XN 0.5
GP      14.4 fF   13.0 fF   12.4 fF   12.4 fF   11.8 fF   CALP 3.0, INP 2.5, VSS 1.7, GN 1.6
GN      11.3 fF   12.6 fF   11.9 fF   11.9 fF   11.2 fF   CALN 3.0, INN 2.5, GP 1.6, VSS 1.5
XP      4.8 fF    2.3 fF    1.7 fF    1.7 fF    1.3 fF    DP 0.5, OUTN 0.2, VSS 0.2, VDD 0.2
XN      5.1 fF    2.3 fF    1.7 fF    1.7 fF    1.3 fF    DN 0.5, OUTP 0.2, VSS 0.2, VDD 0.2
OUTP    9.1 fF    6.3 fF    4.3 fF    4.3 fF    2.7 fF    VDD 0.6, ONB 0.6, VSS 0.6, OUTN 0.5
OUTN    9.4 fF    5.3 fF    4.2 fF    4.2 fF    2.6 fF    VSS 0.6, OPB 0.5, OUTP 0.5, VDD 0.5
TAIL    9.1 fF    9.4 fF    9.0 fF    9.0 fF    10.3 fF   TAILB 5.7, VSS 2.4, DN 0.9, DP 0.6
DEC     6.5 fF    6.1 fF    6.2 fF    6.2 fF    6.2 fF    DECB 1.6, TAILB 1.4, OPA 1.1, VSS 1.0
======  ========  ========  ========  ========  ========  ==================================

Of the 8.3 fF on DP, about 4.4 fF sits in the trim array and its crossing, which no placement of the other devices changes (in a scratch Magic extraction of 3e7e644 with the crossing removed, the rest of DP kept 4.0 of its 8.4 fF). OUTP and OUTN couple mostly to ONB and OPB, the buffer outputs that move the same way, and to the supplies. TAIL gained 1.3 fF because the tail switch in 1 um fingers has twice as many TAIL and TAILB columns side by side, which the decision time hardly feels.

The ground part on DP and DN comes largely from the trim array, which no placement of the other devices changes. The kit's Magic coefficients put about 1.7 fF a side in the poly bars that join the unit gates alone. GP and GN carry the mux drains, whose columns sit side by side with INP, INN, CALP and CALN, so that wiring loads the input rather than the decision. The coupling between parallel lines is large in this kit's extraction (from its Magic coefficients, about 0.1 fF/um for Metal3 tracks 0.4 um apart and 0.16 fF/um for Metal4 lines 0.3 um apart), so most of the gain came from moving lines apart rather than from shortening them.

Decision time on the extracted cell
-----------------------------------

The decision bench now drives CLK from clock_buffer and times code 16 and the codes of its own trim search, with tails of about 11 uA a unit. On the cell of 295fac1 it gives 0.7874 ns at ss_cold, 0.7288 ns at ss_hot, 0.5527 ns at tt and 0.4398 ns at ff_cold (comparator note, Decision time of 0.805 ns at ss_cold on the converter's CLKA). The figures of this section were taken on the earlier bench, with an ideal clock at code 16 and 10 uA a unit.

``signoff run signoff/cmp_t140.toml -j 2`` on commit 295fac1 passes DRC, LVS, extraction, the decision row at all four corners and its planted fault. It still reports a failure, because the pending row cmp_t140:spec:decision_time now covers nothing that fails. The figures, with those of 66fbcc9 before this round:

==========  ===========  ===========  ============================  ============================
Corner      66fbcc9      295fac1      Threshold after a 0 (mV)      Threshold after a 1 (mV)
==========  ===========  ===========  ============================  ============================
tt          0.598 ns     0.5688 ns    160.98                        159.81
ss_cold     0.917 ns     0.7965 ns    134.49                        129.73
ss_hot      0.799 ns     0.7360 ns    165.20                        160.04
ff_cold     0.472 ns     0.4568 ns    162.07                        161.52
==========  ===========  ===========  ============================  ============================

The thresholds are those of 295fac1. At ss_cold the row is met with 3.5 ps to spare.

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
3e7e644, latch gates across K, K and R rails outward        0.8001
4838f47, one Metal4 line each for DP and DN, DN over DP     0.8055
5badc55, reset drains on one level, trim rows 1.5 um apart  0.7965
295fac1, DP reset drain outward, signoff run                0.7965          0.7360
==========================================================  ==============  ==============

The last four rows are this round (``--out build/signoff/l4_dec_ss`` and its numbered siblings). On 4838f47 DN lost 0.7 fF and DP gained 0.3 fF, and the cell became slower, so at ss_cold the DP side sets the time. The D levels of 3e7e644 on top of 5badc55 (DP 8.1 fF, DN 9.0 fF, a variant that was simulated and not committed) gave 0.7958 ns, and the symmetric order was kept.

(1) The outputs had not split when CLK fell, 0.95 ns after the edge, so the post script printed no time.

The thresholds after a 0 and after a 1 differ by 4.8 mV at ss_cold and 5.2 mV at ss_hot on 295fac1 (5.6 and 5.5 mV on 66fbcc9), against 1 mV on the schematic, and the slower of the two priors sets the decision time at the slow corners. The cause is an incomplete reset of DP and DN (next section).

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

The same bench on 295fac1, with the 0.25 um unit and the wiring of this round (``signoff sim signoff/albrix.toml trim --corner ss_cold -j 1 --out build/signoff/l4_trim_ss``, and the same at ff_cold into ``l4_trim_ff``, both at once, about 20 minutes each), gives:

=============================  ==============  ==============
Figure                         ss_cold         ff_cold
=============================  ==============  ==============
Smallest step (mV)             2.375 (fails)   4.19
Largest step (mV)              2.81            4.75
Range down from code 16 (mV)   40.4 (fails)    68.6
Range up from code 16 (mV)     36.8 (fails)    64.4
CALEN share of a unit          0.524 to 0.526  0.514 to 0.515
Threshold at code 16, prior 0  134.48 mV       162.09 mV
Threshold at code 16, prior 1  129.69 mV       161.52 mV
=============================  ==============  ==============

The smallest step at ss_cold rose from 2.25 mV (clean-clone run of 934d32b, same unit) to 2.375 mV, still below 3 mV, and both ranges at ss_cold still fail. At ff_cold the steps stay inside the window, with 1.25 mV to spare under 6 mV.

Trim unit 0.25 um long
----------------------

The figures above were taken with trim units 0.23 um long. The schematic's unit then became 0.25 um long (commit 7f6a0d0, comparator note), so ``UNIT`` and ``HALF_UNIT`` in the script followed it, and the TA4 link between the driver channels moved from x = -3.6 um to -4.0 um, where the TA1 link of the wider array no longer runs next to it. DRC, LVS and pex pass on the merged tree (``signoff run signoff/cmp_t140.toml --only drc,lvs,pex``). The extracted figures with the longer unit are those of the CI run in the README.

Fewer fingers
-------------

signoff's extraction keeps every drawn finger as a device of its own, and a transient spends most of its time evaluating devices at every time point, so the drawn cell's finger count sets what every bench that holds it costs (CI time note). The trim bit drivers were drawn in fingers of 0.4 um (NMOS) and 0.8 um (PMOS), 60 fingers for their 20 devices. They are static once the search is done and match nothing, so each now takes one finger, and bit 4 two, at most 1.6 um (NMOS) and 3.2 um (PMOS) wide. That takes the extracted cell from 220 to 180 devices and makes the P0 and N0 rows 2.4 and 1.2 um higher. Each stick stands at a chosen x, so that its TB and TA columns reach channel C where the trim units' stubs leave room, and the Metal4 links between the driver channels keep their places. DRC, LVS and extraction pass (``signoff run signoff/cmp_t140.toml --only drc,lvs,pex``), and ``layout/wiring.py`` gives the same wiring on DP, DN, GP, GN, XP, XN, OUTP, OUTN and TAIL as before, to 0.1 fF.

Two more cuts were drawn together with the drivers' and taken out again: the PMOS mux switches in two 2 um fingers each, with the same GN diffusion as four 1 um fingers (8 devices fewer), and XMTB in four fingers of 8 um (4 fewer). The table gives each cell's kickback at ff_cold and decision time at ss_cold from ``signoff sim signoff/albrix.toml kickback --corner ff_cold`` and ``signoff sim signoff/cmp_t140.toml decision --corner ss_cold``. The two kickback figures marked "deck copy" come from the kickback deck of such a run, copied and run with ``ngspice -b`` once with each extracted netlist, side by side.

=====================================  =======  ======================  ==========================
Cell                                   Devices  Kickback, ff_cold (mV)  Decision, ss_cold (ns)
=====================================  =======  ======================  ==========================
drivers, mux and XMTB                  168      4.3894                  0.7645
drivers and XMTB                       176      4.2385                  0.7666
drivers (the cell as drawn)            180      4.0476 (deck copy)      0.7880
cell of 51e3557                        220      4.0496 (deck copy)      0.7874 (CI run of 1281e8b)
=====================================  =======  ======================  ==========================

The clean-clone CI run of d1bf868 gave the cell as drawn the same two figures (4.0476 mV and 0.788 ns), and cmp_t140's own configuration ended SIGNOFF PASS in it. The mux in fewer fingers took 1.4 fF of wiring off GP and GN (11.8 to 10.4 fF on GP), mostly their coupling to INP, INN, CALP and CALN beside the interleaved columns, so the kick that reaches the input grew. XMTB in wider fingers moved the kick and the search codes and made the decision faster, which points to more tail current than in the narrower fingers, against the 1 um unit that tail_bias mirrors. Both would worsen the kickback row, which is already missed, so neither was kept.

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
    The same kind of run at ss_cold on commit 368fa3d, with the search replaced by the thresholds it had found and DP and DN saved, shows DP and DN still 13 to 20 mV apart and below VDD just before the next edge. The previous decision leaves the side that fell further lower, and the 0.5 um reset devices do not recharge about 30 fF from ground within the 1.05 ns that CLK is low. This is where the prior spread of 5.6 mV comes from, and the slower prior sets the ss_cold time. On commit b5f7f2c, deleting the DP and DN wiring from the netlist brought ss_cold from 0.965 ns to 0.774 ns and the prior spread to 2.4 mV, and deleting the OUTP and OUTN wiring brought it to 0.660 ns. Not fixed yet: the reset devices belong to comparator_core, so the fix must come from less DP and DN capacitance (open items). The cut of 295fac1 brought the spread to 4.8 mV at ss_cold.

Outputs across three channels
    On 66fbcc9 OUTP and OUTN still carried 4.3 and 4.2 fF, and at ss_cold they set about 0.13 ns of the decision time. Cause: the latch NMOS had their gates in channel E and the latch PMOS theirs in channel F, so each output ran from E through K to F on a Metal4 line over both rows. Fix: the gates on OUTP and OUTN became poly lines across channel K, and the rails of the K and R rows moved to the far side (3e7e644), which brought OUTP to 2.7 fF and ss_cold to 0.800 ns.

Narrow gate pads below the Metal1 area
    The first DRC run of 3e7e644 found six gate pads of the reset devices below 0.09 um2 (M1.d). They are 0.21 um wide so that a rail column can pass them, and they are now 0.45 um long.

OUTN stub beside the XP stub
    With the XP reset drain moved out to 3.44 um, the OUTN reset stub came 0.12 um from the cascode's XP stub on Metal2, which the script's own spacing check reported. The XP bar of the K row now reaches out under the XP reset drain, so the XP stub stands there and no longer meets the OUTN stub.

XP and XN loaded unequally
    On 3e7e644 XP had 1.46 fF and XN 1.35 fF, because OUTN's bar, the lower one, ran out over the XP bar to the OUTN reset drain, while OUTP's ran higher over the XN bar. The reset drains now reach the drain stubs on one Metal3 level between the bars, and XP and XN came out equal.

DP beside TAIL in channel D
    Putting the DN track above DP's in D moved the DP track next to TAIL, which runs 15 um across the cell. With one empty level between them DP came to 8.8 fF, with two (4838f47) to 8.7 fF, against 8.4 fF before, while DN lost 0.7 fF, and the decision at ss_cold became 5 ps slower. Spreading the trim rows to 1.5 um then took 0.25 fF off DP (5badc55), which made up for it.

Trim step below 3 mV at ss_cold
    On the extracted cell of commit 66fbcc9 the smallest step at ss_cold is 2.09 mV and both ranges are under 45 mV (table above). Cause: about 9 fF of wiring on DP and DN beside the trim bank dilutes each unit. The wiring cut of 295fac1 raised the smallest step to 2.375 mV only, since about half of the wiring left sits in the trim array itself. Not fixed yet.

CLK beside GN in channel E
    The CLK track in channel E lies next to the GN track and two levels from GP's, and the extracted cell couples CLK to GN by 0.85 fF and to GP by 0.37 fF. Each clock edge kicks the gates apart by about 1.6 mV at evaluation and 2.4 mV at reset at ff_cold, which is most of the kick near the threshold. Splitting the track into one piece for each tail switch half, each with its own Metal4 link to channel F (x = 6.3 um and its mirror), was drawn and extracted and brought the two to 0.19 and 0.22 fF. It was not kept, because at the bottom of the full scale this coupling offsets part of the pair's own kick, which then rose to 5.9 mV at ff_cold (comparator note, Design failures met).

Driver stubs among the trim stubs
    With the narrower driver sticks centred as before, the script's own spacing check found driver stubs in channel C 0.28 um from trim unit stubs of other nets (TB4 beside TB2, TB3 beside TB0), and the TB and TA tracks of channels A and B overlapping their neighbours' at the old link positions. Each stick now stands at a chosen x, with its TB and TA columns where the old sticks had columns of the same nets.

Kickback up with the mux and tail in fewer fingers
    The first cut of section Fewer fingers also drew the PMOS mux switches and XMTB in fewer, wider fingers, and the kickback at ff_cold rose from 4.05 to 4.39 mV. Cause: less wiring on GP and GN beside the mux, and, as the faster decision suggests (the tail current itself was not measured), more tail current in the wider XMTB fingers. Fix: both are drawn as before, and only the drivers changed.

Open items
----------

The cell's own decision row is met at every corner on 295fac1, with 3.5 ps to spare at ss_cold, so the margin is thin. The trim step and ranges still fail at ss_cold (2.375 mV, 40.4 mV and 36.8 mV), and the prior spread (4.8 mV at ss_cold) is still there. About half of what is left on DP and DN sits in the trim array and its crossing, and the Metal4 lines from the crossing past D to K are about 12 um each. A floorplan with the cascodes directly over the pair drains would remove most of that Metal4. OUTP and OUTN (2.7 and 2.6 fF) stay above the 2 fF aimed at in this round, and their largest remaining parts are the three lines each across channel K and the two bars. The residual bench at ss_cold with 4 samples on 295fac1 (``signoff sim signoff/albrix.toml residual --corner ss_cold --samples 4 -j 2 --out build/signoff/l4_res``) gave 1.625 and 4.625 mV in two samples, and in the other two a decision was still between logic levels 0.1 ns before the next evaluation, so neither the residual nor its mean has a figure. Four samples say nothing yet about the rate of such decisions, which was 2 in 35 on 934d32b. Wider reset devices for DP and DN were then drawn (1 um and 1.5 um, with and without a wider latch and tail). They remove most of the prior spread, but the extra drain on DP and DN slows the decision further, so none went in (comparator note, section Decision time of 0.94 ns at ss_cold on the drawn cell).

In the converter's configuration, with the 0.25 um unit and the undrawn comparators at 9.3 fF on DP and DN, the clean-clone run of 934d32b (``bash .ci/run``, stopped during the residual bench's ss_hot samples) gave a decision time of 0.936 ns at ss_cold and 0.811 ns at ss_hot, thresholds after a 0 and after a 1 of 133.9 and 127.5 mV at ss_cold, and a smallest trim step of 2.25 mV at ss_cold (3.00 mV at ss_hot). Five of the first 33 ss_cold residual samples were above 5 mV and two had a decision still between logic levels at the next evaluation. The ramp held 16 codes, no reversal and transitions within 4.25 mV at every corner, with DEC at most 0.979 ns after CLKD at ss_cold. Every one of these misses traces back to DP and DN: their wiring and their incomplete reset at the slow corners.

