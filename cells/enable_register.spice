.subckt enable_register SET RESET RWEN VDD VSS

* LATCH
* The idle side has the strong pull-up and the busy side a weak one, so the
* latch powers up with idle high whatever the supply ramp.
XP1 p1 SET VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ strong pull-up on idle
XP2 idle busy p1 VDD sg13_lv_pmos w=0.6u l=0.13u $ strong pull-up on idle
XN1 idle SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ no contention, sets quickly
XN2 idle busy VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, weak pull-down on idle
XP3 p2 RESET VDD VDD sg13_lv_pmos w=0.15u l=0.26u $ weak pull-up on busy
XP4 busy idle p2 VDD sg13_lv_pmos w=0.15u l=0.26u $ weak pull-up on busy
XN3 busy RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ no contention, resets quickly
XN4 busy idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ strong pull-down on busy

* OUTPUT
* RESET enters the output gate directly so that it wins while both inputs are high.
XP5 p3 RESET VDD VDD sg13_lv_pmos w=1u l=0.13u $ series pair drives 10 fF
XP6 RWEN idle p3 VDD sg13_lv_pmos w=1u l=0.13u $ series pair drives 10 fF
XN5 RWEN RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ single device, fast enough for 10 fF
XN6 RWEN idle VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ single device, fast enough for 10 fF
.ends enable_register
