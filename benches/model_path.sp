Hohvik model testbench: wordline enable, replica, latch enable and output stages

.include $ROOT/macro/hohvik_column.spice

* The pulse widths and the write's detection time come from the detector testbench.
.param tedge=100p
.param pulse=0.9n
.param pulse_write=0.8n
.param detect_write=0.15n
.param cyc={vdd < 1.0 ? 18n : 8n}
.param t1=20n
.param t2={t1+cyc}
.param t3={t1+2*cyc}
.param t4={t1+3*cyc}
.param tstop={t1+4*cyc}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam tstop={tstop}
.csparam half={vdd/2}

* SUPPLY
Vsupply vdd 0 PWL(0 0 10n {vdd})

* INPUT SOURCES AND KIT DRIVERS
* A kit buffer stands for the transition detector's output, one pulse an operation.
* Reads 1 and 2 find a low and a high bitline at the far latch with TMARGIN low, read 3
* a low bitline with TMARGIN high, and a write follows.
Vsrc_atd src_atd 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t1+pulse} {vdd} {t1+pulse+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+pulse} {vdd} {t2+pulse+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+pulse} {vdd} {t3+pulse+tedge} 0
+ {t4+detect_write} 0 {t4+detect_write+tedge} {vdd} {t4+detect_write+pulse_write} {vdd}
+ {t4+detect_write+pulse_write+tedge} 0)
Vsrc_we src_we 0 PWL(0 0 {t4} 0 {t4+tedge} {vdd} {t4+cyc-1n} {vdd} {t4+cyc-1n+tedge} 0)
Vsrc_rbl src_rbl 0 PWL(0 {vdd} {t1-2n} {vdd} {t1-2n+tedge} 0 {t2-2n} 0 {t2-2n+tedge} {vdd}
+ {t3-2n} {vdd} {t3-2n+tedge} 0 {t4-2n} 0 {t4-2n+tedge} {vdd})
Vsrc_tmargin src_tmargin 0 PWL(0 0 {t3-2n} 0 {t3-2n+tedge} {vdd})
Xdrive_atd atd src_atd vdd 0 sg13g2_buf_2
Xdrive_we we src_we vdd 0 sg13g2_buf_2
Xdrive_rbl rbl src_rbl vdd 0 sg13g2_buf_2
Xdrive_tmargin tmargin src_tmargin vdd 0 sg13g2_buf_2

* CONTROL
* Address 0 and POR are static, so they are tied to ground.
Xregister atd rst rwen vdd 0 enable_register
Xtiming rwen atd we sen le_far dwl_far 0 rd_en wr_en dwl_en pre_b wen le rst ack vdd 0 timing_control
Xdecode 0 0 0 0 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ vdd 0 row_decoder
Xreplica dwl_en pre_b tmargin sen dwl_far vdd 0 replica_column

* CONTROL WIRES
* As in the column testbench, with the gates of the 15 absent columns on PRE_B and WEN.
Cpre_b pre_b 0 64.50f
Cwen wen 0 44.89f
Csen sen 0 13.06f
Cdwl_far dwl_far 0 13.06f
Crd_en rd_en 0 10.88f
Cwr_en wr_en 0 10.88f

* ROWS
* All 16 drivers, as in the column testbench. Row 0 is selected and carries one cell and the
* 15 cells of the absent columns, which keep the bits they power up with. Row 1 has the wire
* of 16 extracted cells.
XWL0 dec0 rd_en wr_en rwl0 wwl0 vdd 0 wordline_driver
XWL1 dec1 rd_en wr_en rwl1 wwl1 vdd 0 wordline_driver
Crwl1 rwl1 0 22.51f
Cwwl1 wwl1 0 28.06f
XWL2 rd_en wr_en vdd 0 absent_driver
XWL3 rd_en wr_en vdd 0 absent_driver
XWL4 rd_en wr_en vdd 0 absent_driver
XWL5 rd_en wr_en vdd 0 absent_driver
XWL6 rd_en wr_en vdd 0 absent_driver
XWL7 rd_en wr_en vdd 0 absent_driver
XWL8 rd_en wr_en vdd 0 absent_driver
XWL9 rd_en wr_en vdd 0 absent_driver
XWL10 rd_en wr_en vdd 0 absent_driver
XWL11 rd_en wr_en vdd 0 absent_driver
XWL12 rd_en wr_en vdd 0 absent_driver
XWL13 rd_en wr_en vdd 0 absent_driver
XWL14 rd_en wr_en vdd 0 absent_driver
XWL15 rd_en wr_en vdd 0 absent_driver
XROW0 wwl0 rwl0 vdd 0 absent_row

* COLUMN PERIPHERY
* The precharge and the write driver load PRE_B and WEN. The cell's bitline is not
* the one that the far latch senses.
XB0 wwl0 rwl0 wbl wblb cell_rbl vdd 0 bitcell
XPRE pre_b cell_rbl vdd precharge
XWRITE 0 wen wbl wblb vdd 0 write_driver
* The bitline wire of the other 15 cells, from one extracted cell
Ccell_rbl cell_rbl 0 15.17f
Cwbl wbl 0 11.67f
Cwblb wblb 0 12.89f

* LATCH ENABLE WIRE
* As in the column testbench.
Rle0 le le0 12
Cle0 le0 0 1.57f
Rle1 le0 le1 12
Cle1 le1 0 1.57f
Rle2 le1 le2 12
Cle2 le2 0 1.57f
Rle3 le2 le3 12
Cle3 le3 0 1.57f
Rle4 le3 le4 12
Cle4 le4 0 1.57f
Rle5 le4 le5 12
Cle5 le5 0 1.57f
Rle6 le5 le6 12
Cle6 le6 0 1.57f
Rle7 le6 le7 12
Cle7 le7 0 1.57f
Rle8 le7 le8 12
Cle8 le8 0 1.57f
Rle9 le8 le9 12
Cle9 le9 0 1.57f
Rle10 le9 le10 12
Cle10 le10 0 1.57f
Rle11 le10 le11 12
Cle11 le11 0 1.57f
Rle12 le11 le12 12
Cle12 le12 0 1.57f
Rle13 le12 le13 12
Cle13 le13 0 1.57f
Rle14 le13 le14 12
Cle14 le14 0 1.57f
Rle15 le14 le15 12
Rle_far le15 le_far 192
Cle_far le_far 0 13.06f

* LATCHES
* The 15 absent latches of the column testbench, and the far one, measured.
XABSENT0 le0 vdd 0 absent_latch
XABSENT1 le1 vdd 0 absent_latch
XABSENT2 le2 vdd 0 absent_latch
XABSENT3 le3 vdd 0 absent_latch
XABSENT4 le4 vdd 0 absent_latch
XABSENT5 le5 vdd 0 absent_latch
XABSENT6 le6 vdd 0 absent_latch
XABSENT7 le7 vdd 0 absent_latch
XABSENT8 le8 vdd 0 absent_latch
XABSENT9 le9 vdd 0 absent_latch
XABSENT10 le10 vdd 0 absent_latch
XABSENT11 le11 vdd 0 absent_latch
XABSENT12 le12 vdd 0 absent_latch
XABSENT13 le13 vdd 0 absent_latch
XABSENT14 le14 vdd 0 absent_latch
XLATCH rbl le15 q vdd 0 sense_latch

* OUTPUT LOADS
Xload_q open_q q vdd 0 sg13g2_buf_1
Xload_ack open_ack ack vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(atd) v(dwl_en) v(rwl0) v(wwl0) v(sen) v(le15) v(q) v(ack)
tran 50p $&tstop

* READS
meas tran tatd1 when v(atd)=$&half fall=1 from=$&t1
meas tran tdwl1 when v(dwl_en)=$&half rise=1 from=$&t1
meas tran trwl1 when v(rwl0)=$&half rise=1 from=$&t1
meas tran tsen1 when v(sen)=$&half rise=1 from=$&t1
meas tran tle1 when v(le15)=$&half rise=1 from=$&t1
meas tran tq1 when v(q)=$&half rise=1 from=$&t1
meas tran tack1 when v(ack)=$&half cross=1 from=$&t1
meas tran tle2 when v(le15)=$&half rise=1 from=$&t2
meas tran tq2 when v(q)=$&half fall=1 from=$&t2
meas tran tdwl3 when v(dwl_en)=$&half rise=1 from=$&t3
meas tran tsen3 when v(sen)=$&half rise=1 from=$&t3

* WRITE
meas tran tatd4 when v(atd)=$&half fall=1 from=$&t4
meas tran twwl4 when v(wwl0)=$&half rise=1 from=$&t4
meas tran tack4 when v(ack)=$&half cross=1 from=$&t4

let wordline_ns = (tdwl1-tatd1)*1e9
let read_wordline_ns = (trwl1-tatd1)*1e9
let replica_ns = (tsen1-tdwl1)*1e9
let replica_tmargin_ns = (tsen3-tdwl3)*1e9
let latch_ns = (tle1-tsen1)*1e9
let output_rise_ns = (tq1-tle1)*1e9
let output_fall_ns = (tq2-tle2)*1e9
let read_ack_after_pulse_ns = (tack1-tatd1)*1e9
let write_wordline_ns = (twwl4-tatd4)*1e9
let write_ack_after_pulse_ns = (tack4-tatd4)*1e9
print wordline_ns
print read_wordline_ns
print replica_ns
print replica_tmargin_ns
print latch_ns
print output_rise_ns
print output_fall_ns
print read_ack_after_pulse_ns
print write_wordline_ns
print write_ack_after_pulse_ns
.endc
.end
