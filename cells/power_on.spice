.subckt power_on POR VDD VSS

* DELAY NODE
XPC charge VSS VDD VDD sg13_lv_pmos w=0.15u l=4u $ weak and long, always on, sets the delay
XCAP VSS charge VSS VSS sg13_lv_nmos w=2u l=2u $ gate capacitance of the delay node

* OUTPUT
XP1 stage1 charge VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small first stage on the slow node
XN1 stage1 charge VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ small first stage on the slow node
XP2 stage2 stage1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ sharpens the slow edge
XN2 stage2 stage1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ sharpens the slow edge
XP3 POR stage2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives one gate in the timing control
XN3 POR stage2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives one gate in the timing control
.ends power_on
