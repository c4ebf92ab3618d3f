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

* OUTPUT
XP1 senseb sense VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ long channel, slows the release by a few stage delays
XN1 senseb sense VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel, slows the release by a few stage delays
XP2 POR senseb VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ drives one gate in the timing control
XN2 POR senseb VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ drives one gate in the timing control
.ends power_on
