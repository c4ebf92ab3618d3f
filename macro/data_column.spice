.subckt data_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PRE_B WEN D LE Q RBL VDD VSS

* CELLS
XB0 WWL0 RWL0 wbl wblb RBL VDD VSS bitcell
XB1 WWL1 RWL1 wbl wblb RBL VDD VSS bitcell
XB2 WWL2 RWL2 wbl wblb RBL VDD VSS bitcell
XB3 WWL3 RWL3 wbl wblb RBL VDD VSS bitcell
XB4 WWL4 RWL4 wbl wblb RBL VDD VSS bitcell
XB5 WWL5 RWL5 wbl wblb RBL VDD VSS bitcell
XB6 WWL6 RWL6 wbl wblb RBL VDD VSS bitcell
XB7 WWL7 RWL7 wbl wblb RBL VDD VSS bitcell
XB8 WWL8 RWL8 wbl wblb RBL VDD VSS bitcell
XB9 WWL9 RWL9 wbl wblb RBL VDD VSS bitcell
XB10 WWL10 RWL10 wbl wblb RBL VDD VSS bitcell
XB11 WWL11 RWL11 wbl wblb RBL VDD VSS bitcell
XB12 WWL12 RWL12 wbl wblb RBL VDD VSS bitcell
XB13 WWL13 RWL13 wbl wblb RBL VDD VSS bitcell
XB14 WWL14 RWL14 wbl wblb RBL VDD VSS bitcell
XB15 WWL15 RWL15 wbl wblb RBL VDD VSS bitcell

* PERIPHERY
XPRE PRE_B RBL VDD precharge
XSENSE RBL LE Q VDD VSS sense_latch
XWRITE D WEN wbl wblb VDD VSS write_driver
.ends data_column
