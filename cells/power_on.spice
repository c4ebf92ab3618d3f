.subckt power_on POR VDD VSS

* SUPPLY SENSE
* level sits one diode below the supply. The leak keeps it near 0 V until the diode conducts.
XDIODE VDD VDD level VSS sg13_lv_nmos w=0.3u l=0.13u $ one threshold drop from the supply
XLEAK level VSS VSS VSS sg13_lv_nmos w=2u l=0.13u $ off device, leaks level down while the diode is below threshold

* DETECTOR
* Once the supply is up, the weak pull-up sees only the diode drop as its gate drive, so it draws
* a few nA at most while the pull-down holds sense low.
XPD sense level VDD VDD sg13_lv_pmos w=0.15u l=2u $ weak and long, holds sense high while level is low
XND sense level VSS VSS sg13_lv_nmos w=0.3u l=1u $ pulls sense low once level passes its threshold
XP1 senseb sense VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ long channel, slows the release by a few stage delays
XN1 senseb sense VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel, slows the release by a few stage delays

* RAMP DELAY
* At the hot and typical corners the level detector trips below the supply at which the control
* logic switches cleanly. On a fast ramp this delay holds POR until the ramp has ended, and on a
* slow ramp the charge node follows the supply.
XPC charge VSS VDD VDD sg13_lv_pmos w=0.15u l=4u $ weak and long, always on, sets the delay
XCAP VSS charge VSS VSS sg13_lv_nmos w=1u l=1u $ gate capacitance, small enough that POR ends soon after a 40 ns ramp
XP3 chargeb charge VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ small first stage on the slow node
XN3 chargeb charge VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ small first stage on the slow node
XP4 done chargeb VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ sharpens the slow edge
XN4 done chargeb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ sharpens the slow edge

* OUTPUT
* POR is released only when both the supply level and the delay are met.
XP5 POR senseb VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ drives one gate in the timing control
XP6 POR done VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ drives one gate in the timing control
XN5 POR senseb mid VSS sg13_lv_nmos w=0.3u l=0.13u $ two in series
XN6 mid done VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ two in series
.ends power_on
