* Comparator with a built-in threshold of +140 mV
.include comparator_core.spice

.subckt cmp_t140 INP INN CALP CALN CALEN CLK VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DEC VDD VSS
XCORE INP INN CALP CALN CALEN CLK VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DEC
+ GP GN DP DN TAIL VDD VSS comparator_core tail=32

* input pair
XMP DP GP TAIL VSS sg13_lv_nmos w=1.15u l=0.2u ng=1 as=0
XMN DN GN TAIL VSS sg13_lv_nmos w=3.85u l=0.2u ng=4 as=0

* charge balance on GP
* The wide side couples more channel and drain charge into GN whenever TAIL,
* DP and DN swing together. XMD takes channel charge from GP at the evaluation
* edge, and XMGP with XMGN add the missing gate-drain overlap, split evenly so
* DP and DN stay equally loaded. Sizes are set from the kick at ss_cold and
* ff_cold, both edges.
XMD TAIL GP TAIL VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0
XMGP DP GP DP VSS sg13_lv_nmos w=0.4u l=0.2u ng=1 as=0
XMGN DN GP DN VSS sg13_lv_nmos w=0.4u l=0.2u ng=1 as=0
.ends cmp_t140
