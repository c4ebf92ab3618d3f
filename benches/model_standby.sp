Hohvik model testbench: idle supply current of each kind of block

.option klu

.param tstop=80n
.csparam tfrom=70n
.csparam tstop={tstop}

* SUPPLIES
* One source for each group, so that each is weighted by its count in the macro. The control
* comes up from a 40 ns ramp so that the power-on signal leaves it idle. The cells hold their
* state from .ic on a steady supply.
Vcontrol vdd_control 0 PWL(0 0 5n 0 45n {vdd})
Vrow_on vdd_row_on 0 PWL(0 0 5n 0 45n {vdd})
Vrow_off vdd_row_off 0 PWL(0 0 5n 0 45n {vdd})
Vcolumn vdd_column 0 PWL(0 0 5n 0 45n {vdd})
Vcell0 vdd_cell0 0 {vdd}
Vcell1 vdd_cell1 0 {vdd}

* CONTROL
* As in the macro, with every pin low, so row 0 is decoded.
Xdetect 0 0 0 0 0 0 atd vdd_control 0 transition_detector
Xregister atd rst rwen vdd_control 0 enable_register
Xpower por vdd_control 0 power_on
Xtiming rwen atd 0 sen le dwl_far por rd_en wr_en dwl_en pre_b wen le rst ack vdd_control 0 timing_control
Xdecode 0 0 0 0 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ vdd_control 0 row_decoder
Xreplica dwl_en pre_b 0 sen dwl_far vdd_control 0 replica_column

* ROWS
* The decoded row and one of the 15 others.
XWL0 dec0 rd_en wr_en rwl0 wwl0 vdd_row_on 0 wordline_driver
XWL1 dec1 rd_en wr_en rwl1 wwl1 vdd_row_off 0 wordline_driver

* COLUMN PERIPHERY
* The cells' read and write ports hang on their own bitlines below, so this group has none.
XPRE pre_b rbl vdd_column precharge
XSENSE rbl le q vdd_column 0 sense_latch
XWRITE 0 wen wbl wblb vdd_column 0 write_driver

* CELLS
* A stored 0 and a stored 1 on idle wordlines, with their bitlines at the idle high level
* that the precharge and the write drivers hold, drawn from the cell's own source.
XCELL0 0 0 vdd_cell0 vdd_cell0 vdd_cell0 vdd_cell0 0 bitcell
XCELL1 0 0 vdd_cell1 vdd_cell1 vdd_cell1 vdd_cell1 0 bitcell
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0

.control
set num_threads=1
save i(vcontrol) i(vrow_on) i(vrow_off) i(vcolumn) i(vcell0) i(vcell1) v(xcell0.q) v(xcell1.q) v(rwen) v(por)
tran 1n $&tstop
meas tran icontrol avg i(vcontrol) from=$&tfrom to=$&tstop
meas tran irow_on avg i(vrow_on) from=$&tfrom to=$&tstop
meas tran irow_off avg i(vrow_off) from=$&tfrom to=$&tstop
meas tran icolumn avg i(vcolumn) from=$&tfrom to=$&tstop
meas tran icell0 avg i(vcell0) from=$&tfrom to=$&tstop
meas tran icell1 avg i(vcell1) from=$&tfrom to=$&tstop
meas tran cell0_q find v(xcell0.q) at=$&tstop
meas tran cell1_q find v(xcell1.q) at=$&tstop
meas tran rwen_idle find v(rwen) at=$&tstop
meas tran por_idle find v(por) at=$&tstop
let control_na = -icontrol*1e9
let row_on_na = -irow_on*1e9
let row_off_na = -irow_off*1e9
let column_na = -icolumn*1e9
let cell0_na = -icell0*1e9
let cell1_na = -icell1*1e9
print control_na
print row_on_na
print row_off_na
print column_na
print cell0_na
print cell1_na
print cell0_q
print cell1_q
print rwen_idle
print por_idle
.endc
.end
