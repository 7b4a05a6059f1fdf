* Stand-in for the tail of one more comparator on VBN and the clock
.subckt tail_load CLK VBN VDD VSS
* tail of comparator_core under one input device and its reset drain
XMB tb VBN VSS VSS sg13_lv_nmos w=32u l=0.5u ng=32
XMS t CLK tb VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMI d cm t VSS sg13_lv_nmos w=5u l=0.2u ng=5
XMR d CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCD d VSS cparasitic c=20f
VCM cm VSS 0.8
.ends tail_load
