* TILE
* Two rows of two cells. Each row has its own wordlines, each column its own bitlines.
.subckt bitcell_tile WWL0 WWL1 RWL0 RWL1 WBL0 WBLB0 RBL0 WBL1 WBLB1 RBL1 VDD VSS
X00 WWL0 RWL0 WBL0 WBLB0 RBL0 VDD VSS bitcell
X01 WWL0 RWL0 WBL1 WBLB1 RBL1 VDD VSS bitcell
X10 WWL1 RWL1 WBL0 WBLB0 RBL0 VDD VSS bitcell
X11 WWL1 RWL1 WBL1 WBLB1 RBL1 VDD VSS bitcell
.ends bitcell_tile
