Hohvik write driver testbench: WEN rising to the driven write bitline at 10% of the supply, D high then D low

.param tedge=100p
.param twrite1=2n
.param tdata=6n
.param twrite2=8n
.param tpulse=3n
.param tstop=12n
.csparam twrite1={twrite1}
.csparam twrite2={twrite2}
.csparam tstop={tstop}
.csparam half={vdd/2}
.csparam low={0.1*vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vio vdd_io 0 {vdd}

* INPUT SOURCES AND KIT DRIVERS
* D is high for the first write and falls between the two, so WBLB is driven low first and WBL second.
Vsrc_d src_d 0 PWL(0 {vdd} {tdata} {vdd} {tdata+tedge} 0)
Vsrc_wen src_wen 0 PWL(0 0 {twrite1} 0 {twrite1+tedge} {vdd} {twrite1+tpulse} {vdd} {twrite1+tpulse+tedge} 0
+ {twrite2} 0 {twrite2+tedge} {vdd} {twrite2+tpulse} {vdd} {twrite2+tpulse+tedge} 0)
Xdrive_d d src_d vdd_io 0 sg13g2_buf_2
Xdrive_wen wen src_wen vdd_io 0 sg13g2_buf_2

* WRITE DRIVER
Xdut d wen wbl wblb vdd 0 write_driver

* BITLINE LOADS
* Each write bitline carries the drains of the 16 access devices of its column, off with WWL low, and
* the wire of 16 drawn cells (12.4 fF on WBL and 13.7 fF on WBLB extracted, kit MIM capacitors).
Xwbl_cell0 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell1 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell2 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell3 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell4 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell5 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell6 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell7 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell8 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell9 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell10 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell11 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell12 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell13 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell14 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_cell15 wbl 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwbl_wire wbl 0 cap_cmim w=2.83u l=2.83u
Xwblb_cell0 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell1 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell2 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell3 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell4 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell5 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell6 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell7 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell8 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell9 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell10 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell11 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell12 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell13 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell14 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_cell15 wblb 0 0 0 sg13_lv_nmos w=0.4u l=0.13u
Xwblb_wire wblb 0 cap_cmim w=2.97u l=2.97u

.control
set num_threads=1
save v(wen) v(wbl) v(wblb)
tran 10p $&tstop
meas tran twen_one when v(wen)=$&half rise=1 from=$&twrite1
meas tran twblb_low when v(wblb)=$&low fall=1 from=$&twrite1
meas tran twen_zero when v(wen)=$&half rise=1 from=$&twrite2
meas tran twbl_low when v(wbl)=$&low fall=1 from=$&twrite2
let write_one_ns = (twblb_low-twen_one)*1e9
let write_zero_ns = (twbl_low-twen_zero)*1e9
let write_drive_ns = write_one_ns + (write_zero_ns - write_one_ns) * (write_zero_ns gt write_one_ns)
print write_one_ns
print write_zero_ns
print write_drive_ns
.endc
.end
