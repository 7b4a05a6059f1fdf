* Comparator with a built-in threshold of +140 mV
.include comparator_core.spice

.subckt cmp_t140 INP INN CALP CALN CALEN CLK VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DEC VDD VSS
*.PININFO INP:I INN:I CALP:I CALN:I CALEN:I CLK:I VBN:I TRIM0:I TRIM1:I TRIM2:I TRIM3:I TRIM4:I DEC:O VDD:B VSS:B
XCORE INP INN CALP CALN CALEN CLK VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DEC
+ GP GN DP DN TAIL XP XN OUTP OUTN VDD VSS comparator_core tail=32

* input pair
* Widths add up to 5 um in every cell, so DP and DN carry the same fixed
* load and the trim step is the same across the family.
* Both are drawn from 0.625 um fingers, interdigitated about one centroid:
* XMP takes the two end fingers and XMN the six between, so the sources are
* shared and each XMP drain is an end column.
XMP DP GP TAIL VSS sg13_lv_nmos w=1.25u l=0.2u ng=2
XMN DN GN TAIL VSS sg13_lv_nmos w=3.75u l=0.2u ng=6

* end dummies
* Gate and outer column on VSS. Each shares an XMP drain column, so its drain
* junction is already in XMP and only the outer column is given.
XMDE1 DP VSS VSS VSS sg13_lv_nmos w=0.625u l=0.2u ng=1 ad=0 pd=0 as=0.2125p ps=1.93u
XMDE2 DP VSS VSS VSS sg13_lv_nmos w=0.625u l=0.2u ng=1 ad=0 pd=0 as=0.2125p ps=1.93u

* neutralisation
* Each gate also sees the other side's drain through an off MOS capacitor of
* half that side's width, with drain and source both on the drain: its two
* overlaps equal the other device's one. GP and GN then couple alike to DP and
* DN, so when the drains fall together at evaluation (hardest where the other
* comparators decide far from threshold) the gates are not kicked apart.
XXP DN GP DN VSS sg13_lv_nmos w=1.875u l=0.2u ng=3 $ half of XMN: GP sees DN as GN does
XXN DP GN DP VSS sg13_lv_nmos w=0.625u l=0.2u ng=1 $ half of XMP: GN sees DP as GP does
XLD DP VSS DP VSS sg13_lv_nmos w=1.25u l=0.2u ng=2 $ XXP less XXN, so DP and DN carry equal loads

* channel charge on GP
* The wide side's channel takes more charge from its gate at the evaluation
* edge. XMD takes the difference from GP. It scales with the width difference
* and is left out where it would fall below the minimum width.
XMD TAIL GP TAIL VSS sg13_lv_nmos w=0.27u l=0.2u ng=1
.ends cmp_t140
