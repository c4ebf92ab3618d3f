.include data_column.spice

.subckt hohvik A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RE WE TMARGIN ACK VDD VSS

* CONTROL
XDETECT A0 A1 A2 A3 RE WE atd VDD VSS transition_detector
XREGISTER atd rst rwen VDD VSS enable_register
XPOWER por VDD VSS power_on
XTIMING rwen atd WE sen le_far dwl_far por rd_en wr_en dwl_en pre_b wen le rst ACK VDD VSS timing_control
XDECODE A0 A1 A2 A3 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ VDD VSS row_decoder
XREPLICA dwl_en pre_b TMARGIN sen dwl_far VDD VSS replica_column

* CONTROL WIRES
* PRE_B and WEN cross the array in the drawn precharge and write driver rows, which carry
* their wire. The others are not drawn yet: Metal2 at 0.17 fF/um across 16 cell widths
* (77 um) or 16 cell heights (64 um), lumped. The short wires from the control to the
* first column are not counted.
Csen sen VSS 13.06f
Cdwl_far dwl_far VSS 13.06f
Crd_en rd_en VSS 10.88f
Cwr_en wr_en VSS 10.88f

* LATCH ENABLE WIRE
* LE crosses every column in the drawn sense latch, which carries its capacitance. Its
* resistance, 12 ohm a cell width, and the return from beyond the far column as LE_FAR
* over another 77 um (192 ohm, 13 fF) are estimates.
Rle0 le le0 12
Rle1 le0 le1 12
Rle2 le1 le2 12
Rle3 le2 le3 12
Rle4 le3 le4 12
Rle5 le4 le5 12
Rle6 le5 le6 12
Rle7 le6 le7 12
Rle8 le7 le8 12
Rle9 le8 le9 12
Rle10 le9 le10 12
Rle11 le10 le11 12
Rle12 le11 le12 12
Rle13 le12 le13 12
Rle14 le13 le14 12
Rle15 le14 le15 12
Rle_far le15 le_far 192
Cle_far le_far VSS 13.06f

* ROWS
* Each wordline's wire across the array is the drawn cells' own.
XWL0 dec0 rd_en wr_en rwl0 wwl0 VDD VSS wordline_driver
XWL1 dec1 rd_en wr_en rwl1 wwl1 VDD VSS wordline_driver
XWL2 dec2 rd_en wr_en rwl2 wwl2 VDD VSS wordline_driver
XWL3 dec3 rd_en wr_en rwl3 wwl3 VDD VSS wordline_driver
XWL4 dec4 rd_en wr_en rwl4 wwl4 VDD VSS wordline_driver
XWL5 dec5 rd_en wr_en rwl5 wwl5 VDD VSS wordline_driver
XWL6 dec6 rd_en wr_en rwl6 wwl6 VDD VSS wordline_driver
XWL7 dec7 rd_en wr_en rwl7 wwl7 VDD VSS wordline_driver
XWL8 dec8 rd_en wr_en rwl8 wwl8 VDD VSS wordline_driver
XWL9 dec9 rd_en wr_en rwl9 wwl9 VDD VSS wordline_driver
XWL10 dec10 rd_en wr_en rwl10 wwl10 VDD VSS wordline_driver
XWL11 dec11 rd_en wr_en rwl11 wwl11 VDD VSS wordline_driver
XWL12 dec12 rd_en wr_en rwl12 wwl12 VDD VSS wordline_driver
XWL13 dec13 rd_en wr_en rwl13 wwl13 VDD VSS wordline_driver
XWL14 dec14 rd_en wr_en rwl14 wwl14 VDD VSS wordline_driver
XWL15 dec15 rd_en wr_en rwl15 wwl15 VDD VSS wordline_driver

* DATA COLUMNS
XCOL0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D0 le0 Q0 rbl0 VDD VSS data_column
XCOL1 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D1 le1 Q1 rbl1 VDD VSS data_column
XCOL2 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D2 le2 Q2 rbl2 VDD VSS data_column
XCOL3 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D3 le3 Q3 rbl3 VDD VSS data_column
XCOL4 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D4 le4 Q4 rbl4 VDD VSS data_column
XCOL5 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D5 le5 Q5 rbl5 VDD VSS data_column
XCOL6 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D6 le6 Q6 rbl6 VDD VSS data_column
XCOL7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D7 le7 Q7 rbl7 VDD VSS data_column
XCOL8 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D8 le8 Q8 rbl8 VDD VSS data_column
XCOL9 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D9 le9 Q9 rbl9 VDD VSS data_column
XCOL10 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D10 le10 Q10 rbl10 VDD VSS data_column
XCOL11 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D11 le11 Q11 rbl11 VDD VSS data_column
XCOL12 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D12 le12 Q12 rbl12 VDD VSS data_column
XCOL13 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D13 le13 Q13 rbl13 VDD VSS data_column
XCOL14 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D14 le14 Q14 rbl14 VDD VSS data_column
XCOL15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_b wen D15 le15 Q15 rbl15 VDD VSS data_column
.ends hohvik
