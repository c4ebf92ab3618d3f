.subckt write_driver D WEN WBL WBLB VDD VSS

* INPUT COMPLEMENTS
XPD D_B D VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ one gate load
XND D_B D VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ one gate load
XPE WEN_B WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small pin on the shared enable, feeds two gates
XNE WEN_B WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small pin on the shared enable, feeds two gates

* TRUE LINE
XPA1 WBL_MID WEN_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ series pair, sets the drive-low edge
XPA2 WBL_DRIVE D WBL_MID VDD sg13_lv_pmos w=0.8u l=0.13u $ series pair, sets the drive-low edge
XNA1 WBL_DRIVE WEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ release to idle high
XNA2 WBL_DRIVE D VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ release to idle high
XPA3 WBL WBL_DRIVE VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ restores the idle high level
XNA3 WBL WBL_DRIVE VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ overpowers the cell pull-up through the access device

* COMPLEMENT LINE
XPB1 WBLB_MID WEN_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ series pair, sets the drive-low edge
XPB2 WBLB_DRIVE D_B WBLB_MID VDD sg13_lv_pmos w=0.8u l=0.13u $ series pair, sets the drive-low edge
XNB1 WBLB_DRIVE WEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ release to idle high
XNB2 WBLB_DRIVE D_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ release to idle high
XPB3 WBLB WBLB_DRIVE VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ restores the idle high level
XNB3 WBLB WBLB_DRIVE VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ overpowers the cell pull-up through the access device
.ends
