* STORAGE HALF
.subckt bitcell_half IN OUT WWL BL VDD VSS
XM1 OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.25u $ narrowest and long, so the access device wins a write
XM2 OUT IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ as wide as the access device, so the cell stays bistable with WWL high and both bitlines high
XM3 OUT WWL BL VSS sg13_lv_nmos w=0.4u l=0.13u $ worst write margin near 200 mV at sf_cold, shortest length leaks a third of what 0.2 um does
.ends bitcell_half

* BITCELL
.subckt bitcell WWL RWL WBL WBLB RBL VDD VSS
XA QB Q WWL WBL VDD VSS bitcell_half
XB Q QB WWL WBLB VDD VSS bitcell_half

* READ BUFFER
* While RWL is low and Q is 0, XM9 and XM10 hold X at VDD, so the off XM7 sees
* no drain bias. Exactly one device of the path from VDD through XM10, XM9 and
* XM8 is off in an idle row (XM8 for a 0, XM10 for a 1).
XM7 RBL RWL X VSS sg13_lv_nmos w=0.6u l=0.13u $ read stack at least 0.5 um wide, 14 mV threshold sigma
XM8 X Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ same as XM7, a stored 1 discharges RBL
XM9 X RWL Y VDD sg13_lv_pmos w=0.15u l=0.13u $ narrowest, it only holds X against leakage and is off in a read
XM10 Y Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ narrowest, it only holds X against leakage and is off for a stored 1
.ends bitcell
