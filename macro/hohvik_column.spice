.include data_column.spice

* LATCH ENABLE LOAD OF AN ABSENT COLUMN
* The devices of sense_latch that LE and its complement reach, with the nodes that an idle
* latch holds at VDD (HOLD, SO_B and FEED_P) tied there. Its bitline sits precharged, so
* those nodes do not move. LE at the far column moved by under 1 ps against 15 whole latches
* (column testbench at tt, nominal, schematic), at two thirds of their CPU time.
.subckt absent_latch LE VDD VSS
XPE le_b LE VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ as XPE of sense_latch
XNE le_b LE VSS VSS sg13_lv_nmos w=0.3u l=0.2u $ as XNE of sense_latch
XNT VDD LE VDD VSS sg13_lv_nmos w=0.45u l=0.2u $ as XNT, HOLD and SO_B held at VDD
XPT VDD le_b VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ as XPT, HOLD and SO_B held at VDD
XPF2 VDD LE VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ as XPF2, HOLD and FEED_P held at VDD
XNF2 VDD le_b feed_n VSS sg13_lv_nmos w=0.15u l=0.13u $ as XNF2, HOLD held at VDD
XNF1 feed_n VSS VSS VSS sg13_lv_nmos w=0.15u l=0.25u $ as XNF1, off while HOLD_B is low
.ends absent_latch

* ENABLE LOAD OF A DESELECTED WORDLINE DRIVER
* The devices of wordline_driver that RD_EN and WR_EN reach. With DEC low, XPR1 and XPW1
* hold both NAND outputs at VDD and the wordlines stay low, so those nodes are tied there.
.subckt absent_driver RD_EN WR_EN VDD VSS
XPR2 VDD RD_EN VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ as XPR2, READ_NAND held at VDD
XNR1 VDD RD_EN read_mid VSS sg13_lv_nmos w=0.8u l=0.13u $ as XNR1, READ_NAND held at VDD
XNR2 read_mid VSS VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as XNR2, off with DEC low
XPW2 VDD WR_EN VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ as XPW2, WRITE_NAND held at VDD
XNW1 VDD WR_EN write_mid VSS sg13_lv_nmos w=0.8u l=0.13u $ as XNW1, WRITE_NAND held at VDD
XNW2 write_mid VSS VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as XNW2, off with DEC low
.ends absent_driver

* CELLS OF THE ABSENT COLUMNS IN THE MEASURED ROW
* Whole cells, so the wordlines see their gates as the stored bits set them. Their write
* bitlines sit at the idle high level and their read bitlines at the precharge level, so they
* keep the bits that the testbench starts them with.
.subckt absent_row WWL RWL VDD VSS
XCELL1 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL2 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL3 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL4 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL5 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL6 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL7 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL8 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL9 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL10 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL11 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL12 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL13 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL14 WWL RWL VDD VDD VDD VDD VSS bitcell
XCELL15 WWL RWL VDD VDD VDD VDD VSS bitcell
.ends absent_row

* One data column beside the replica, with the control and every wordline driver. Row 0
* is the measured row. The other 15 cells of the column share the wordlines of row 1, so
* one write sets them all.
.subckt hohvik_column A0 A1 A2 A3 D Q RE WE TMARGIN ACK RBL VDD VSS

* CONTROL
XDETECT A0 A1 A2 A3 RE WE atd VDD VSS transition_detector
XREGISTER atd rst rwen VDD VSS enable_register
XPOWER por VDD VSS power_on
XTIMING rwen atd WE sen le_far dwl_far por rd_en wr_en dwl_en pre_b wen le rst ACK VDD VSS timing_control
XDECODE A0 A1 A2 A3 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ VDD VSS row_decoder
XREPLICA dwl_en pre_b TMARGIN sen dwl_far VDD VSS replica_column

* CONTROL WIRES
* The 15 absent columns on PRE_B and WEN, each as its gates at 1.7 fF per um (2.0 um on
* PRE_B, 3.40 fF, and 0.9 um on WEN, 1.53 fF) and the wire of one extracted precharge
* (0.90 fF) or write driver (1.46 fF). The others are estimates, as in the macro.
Cpre_b pre_b VSS 64.50f
Cwen wen VSS 44.89f
Csen sen VSS 13.06f
Cdwl_far dwl_far VSS 13.06f
Crd_en rd_en VSS 10.88f
Cwr_en wr_en VSS 10.88f

* LATCH ENABLE WIRE
* As in the macro, with the 15 absent latches on their own taps, each with the LE wire of
* one drawn latch (1.57 fF extracted), and the measured column at the far end.
Rle0 le le0 12
Cle0 le0 VSS 1.57f
Rle1 le0 le1 12
Cle1 le1 VSS 1.57f
Rle2 le1 le2 12
Cle2 le2 VSS 1.57f
Rle3 le2 le3 12
Cle3 le3 VSS 1.57f
Rle4 le3 le4 12
Cle4 le4 VSS 1.57f
Rle5 le4 le5 12
Cle5 le5 VSS 1.57f
Rle6 le5 le6 12
Cle6 le6 VSS 1.57f
Rle7 le6 le7 12
Cle7 le7 VSS 1.57f
Rle8 le7 le8 12
Cle8 le8 VSS 1.57f
Rle9 le8 le9 12
Cle9 le9 VSS 1.57f
Rle10 le9 le10 12
Cle10 le10 VSS 1.57f
Rle11 le10 le11 12
Cle11 le11 VSS 1.57f
Rle12 le11 le12 12
Cle12 le12 VSS 1.57f
Rle13 le12 le13 12
Cle13 le13 VSS 1.57f
Rle14 le13 le14 12
Cle14 le14 VSS 1.57f
Rle15 le14 le15 12
Rle_far le15 le_far 192
Cle_far le_far VSS 13.06f

* ABSENT LATCHES
XLATCH0 le0 VDD VSS absent_latch
XLATCH1 le1 VDD VSS absent_latch
XLATCH2 le2 VDD VSS absent_latch
XLATCH3 le3 VDD VSS absent_latch
XLATCH4 le4 VDD VSS absent_latch
XLATCH5 le5 VDD VSS absent_latch
XLATCH6 le6 VDD VSS absent_latch
XLATCH7 le7 VDD VSS absent_latch
XLATCH8 le8 VDD VSS absent_latch
XLATCH9 le9 VDD VSS absent_latch
XLATCH10 le10 VDD VSS absent_latch
XLATCH11 le11 VDD VSS absent_latch
XLATCH12 le12 VDD VSS absent_latch
XLATCH13 le13 VDD VSS absent_latch
XLATCH14 le14 VDD VSS absent_latch

* ROWS
* Every row has its driver, as in the macro, so RD_EN and WR_EN carry all 16 enable loads.
* Rows 2 to 15 stay deselected. Row 0 carries the cells of the 15 absent columns and row 1
* the 15 other cells of the column.
XWL0 dec0 rd_en wr_en rwl0 wwl0 VDD VSS wordline_driver
XWL1 dec1 rd_en wr_en rwl1 wwl1 VDD VSS wordline_driver
XWL2 rd_en wr_en VDD VSS absent_driver
XWL3 rd_en wr_en VDD VSS absent_driver
XWL4 rd_en wr_en VDD VSS absent_driver
XWL5 rd_en wr_en VDD VSS absent_driver
XWL6 rd_en wr_en VDD VSS absent_driver
XWL7 rd_en wr_en VDD VSS absent_driver
XWL8 rd_en wr_en VDD VSS absent_driver
XWL9 rd_en wr_en VDD VSS absent_driver
XWL10 rd_en wr_en VDD VSS absent_driver
XWL11 rd_en wr_en VDD VSS absent_driver
XWL12 rd_en wr_en VDD VSS absent_driver
XWL13 rd_en wr_en VDD VSS absent_driver
XWL14 rd_en wr_en VDD VSS absent_driver
XWL15 rd_en wr_en VDD VSS absent_driver
XROW0 wwl0 rwl0 VDD VSS absent_row

* DATA COLUMN
XCOL rwl0 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1
+ wwl0 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1
+ pre_b wen D le15 Q RBL VDD VSS data_column
.ends hohvik_column
