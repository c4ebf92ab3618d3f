Hohvik precharge testbench: read bitline restored from 0 V after PRE_B falls

.param tedge=100p
.param tread=30n
.param tread_end=40n
.param trestore=40.5n
.param tstop=44n
.csparam trestore={trestore}
.csparam tstop={tstop}
.csparam half={vdd/2}
.csparam restored={0.95*vdd}

* SUPPLY
Vdd vdd 0 PWL(0 0 20n {vdd})

* INPUT SOURCES AND KIT DRIVERS
* The precharge is off from just before the read until 0.5 ns after the read wordline falls.
Vsrc_pre src_pre 0 PWL(0 0 {tread-0.5n} 0 {tread-0.5n+tedge} {vdd} {trestore} {vdd} {trestore+tedge} 0)
Vsrc_rwl src_rwl 0 PWL(0 0 {tread} 0 {tread+tedge} {vdd} {tread_end} {vdd} {tread_end+tedge} 0)
Xdrive_pre pre_b src_pre vdd 0 sg13g2_buf_2
Xdrive_rwl rwl src_rwl vdd 0 sg13g2_buf_2

* PRECHARGE
Xdut pre_b rbl vdd precharge

* READ STACK
* One cell holding a 1 discharges the bitline, as the bit cell's read buffer does.
Xread_access rbl rwl x 0 sg13_lv_nmos w=0.6u l=0.13u
Xread_driver x vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u

* BITLINE LOAD
* The other 15 cells' read-access drains, off, and the wire of 16 drawn cells (16.2 fF extracted,
* a kit MIM capacitor).
Xoff1 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff2 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff3 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff4 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff5 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff6 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff7 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff8 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff9 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff10 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff11 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff12 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff13 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff14 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xoff15 rbl 0 0 0 sg13_lv_nmos w=0.6u l=0.13u
Xwire rbl 0 cap_cmim w=3.24u l=3.24u

* SENSE LATCH INPUT
* The sensing inverter of sense_latch at the bitline's end, driving a kit inverter, and the drawn
* latch's own RBL wire (1.27 fF extracted, a kit MIM capacitor).
XSP sense rbl vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XSN sense rbl 0 0 sg13_lv_nmos w=0.15u l=0.8u
Xbuffer open_buffer sense vdd 0 sg13g2_inv_1
Xlatch_wire rbl 0 cap_cmim w=0.87u l=0.87u

.control
set num_threads=1
save v(pre_b) v(rbl)
tran 10p $&tstop
meas tran rbl_start find v(rbl) at=$&trestore
meas tran tpre when v(pre_b)=$&half fall=1 from=$&trestore
meas tran trbl when v(rbl)=$&restored rise=1 from=$&trestore
let rbl_start_mv = rbl_start*1e3
let restore_ns = (trbl-tpre)*1e9
print rbl_start_mv
print restore_ns
.endc
.end
