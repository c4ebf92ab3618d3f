.include data_column.spice

* One data column beside the replica, with the control and two row paths. Row 0 is
* the measured row. The other 15 cells of the column share the wordlines of row 1,
* so one write sets them all.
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
* The wire of the whole array, plus the gates of the 15 absent columns at 1.7 fF
* per um of gate: 2.0 um on PRE_B (3.40 fF) and 0.9 um on WEN (1.53 fF).
Cpre_b pre_b VSS 64.87f
Cwen wen VSS 36.01f
Csen sen VSS 13.06f
Cdwl_far dwl_far VSS 13.06f
Crd_en rd_en VSS 8.16f
Cwr_en wr_en VSS 8.16f

* LATCH ENABLE WIRE
* As in the macro, with the 15 absent latches on their own taps and the
* measured column at the far end.
Rle0 le le0 12
Cle0 le0 VSS 0.82f
Rle1 le0 le1 12
Cle1 le1 VSS 0.82f
Rle2 le1 le2 12
Cle2 le2 VSS 0.82f
Rle3 le2 le3 12
Cle3 le3 VSS 0.82f
Rle4 le3 le4 12
Cle4 le4 VSS 0.82f
Rle5 le4 le5 12
Cle5 le5 VSS 0.82f
Rle6 le5 le6 12
Cle6 le6 VSS 0.82f
Rle7 le6 le7 12
Cle7 le7 VSS 0.82f
Rle8 le7 le8 12
Cle8 le8 VSS 0.82f
Rle9 le8 le9 12
Cle9 le9 VSS 0.82f
Rle10 le9 le10 12
Cle10 le10 VSS 0.82f
Rle11 le10 le11 12
Cle11 le11 VSS 0.82f
Rle12 le11 le12 12
Cle12 le12 VSS 0.82f
Rle13 le12 le13 12
Cle13 le13 VSS 0.82f
Rle14 le13 le14 12
Cle14 le14 VSS 0.82f
Rle15 le14 le15 12
Cle15 le15 VSS 0.82f
Rle_far le15 le_far 192
Cle_far le_far VSS 13.06f

* ABSENT LATCHES
* Their bitlines sit precharged, so each latch loads LE exactly as an idle column does.
XLATCH0 VDD le0 idle_q0 VDD VSS sense_latch
XLATCH1 VDD le1 idle_q1 VDD VSS sense_latch
XLATCH2 VDD le2 idle_q2 VDD VSS sense_latch
XLATCH3 VDD le3 idle_q3 VDD VSS sense_latch
XLATCH4 VDD le4 idle_q4 VDD VSS sense_latch
XLATCH5 VDD le5 idle_q5 VDD VSS sense_latch
XLATCH6 VDD le6 idle_q6 VDD VSS sense_latch
XLATCH7 VDD le7 idle_q7 VDD VSS sense_latch
XLATCH8 VDD le8 idle_q8 VDD VSS sense_latch
XLATCH9 VDD le9 idle_q9 VDD VSS sense_latch
XLATCH10 VDD le10 idle_q10 VDD VSS sense_latch
XLATCH11 VDD le11 idle_q11 VDD VSS sense_latch
XLATCH12 VDD le12 idle_q12 VDD VSS sense_latch
XLATCH13 VDD le13 idle_q13 VDD VSS sense_latch
XLATCH14 VDD le14 idle_q14 VDD VSS sense_latch

* ROWS
* Row 0 carries the gates of the 15 absent cells: 0.75 um on RWL (1.28 fF) and
* 0.8 um on WWL (1.36 fF) each.
XWL0 dec0 rd_en wr_en rwl0 wwl0 VDD VSS wordline_driver
Crwl0 rwl0 VSS 32.26f
Cwwl0 wwl0 VSS 33.46f
XWL1 dec1 rd_en wr_en rwl1 wwl1 VDD VSS wordline_driver
Crwl1 rwl1 VSS 13.06f
Cwwl1 wwl1 VSS 13.06f

* DATA COLUMN
XCOL rwl0 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1 rwl1
+ wwl0 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1 wwl1
+ pre_b wen D le15 Q RBL VDD VSS data_column
.ends hohvik_column
