Hohvik replica column testbench: dummy wordline enable to SEN, TMARGIN low then high

.param tedge=100p
.param tread1=60n
.param tread2=80n
.param tmargin_on=72n
.param tstop=92n
.csparam tread1={tread1}
.csparam tread2={tread2}
.csparam tstop={tstop}
.csparam half={vdd/2}

* SUPPLIES
Vdd vdd 0 PWL(0 0 5n 0 45n {vdd})
Vio vdd_io 0 PWL(0 0 5n 0 45n {vdd})

* INPUT SOURCES AND KIT DRIVERS
* Each read turns the precharge off 0.5 ns before the dummy wordline rises and back on 0.5 ns after it falls.
Vsrc_pre src_pre 0 PWL(0 0 {tread1-0.5n} 0 {tread1-0.5n+tedge} {vdd} {tread1+6.5n} {vdd} {tread1+6.5n+tedge} 0
+ {tread2-0.5n} 0 {tread2-0.5n+tedge} {vdd} {tread2+6.5n} {vdd} {tread2+6.5n+tedge} 0)
Vsrc_dwl src_dwl 0 PWL(0 0 {tread1} 0 {tread1+tedge} {vdd} {tread1+6n} {vdd} {tread1+6n+tedge} 0
+ {tread2} 0 {tread2+tedge} {vdd} {tread2+6n} {vdd} {tread2+6n+tedge} 0)
Vsrc_tmargin src_tmargin 0 PWL(0 0 {tmargin_on} 0 {tmargin_on+tedge} {vdd})
Xdrive_pre pre_b src_pre vdd_io 0 sg13g2_buf_2
Xdrive_dwl dwl_en src_dwl vdd_io 0 sg13g2_buf_2
Xdrive_tmargin tmargin src_tmargin vdd_io 0 sg13g2_buf_2

* REPLICA
Xdut dwl_en pre_b tmargin sen dwl_far vdd 0 replica_column

* LOADS
* SEN and DWL_FAR each drive the timing control's gate inputs at the end of a wire across the array (77 um,
* about 13 fF of Metal2, stood in for by a kit MIM capacitor of that value).
Xsen_nand3 open_sen1 sen vdd vdd vdd 0 sg13g2_nand3_1
Xsen_nand2 open_sen2 sen vdd vdd 0 sg13g2_nand2_1
Xsen_nor3 open_sen3 sen 0 0 vdd 0 sg13g2_nor3_1
Xsen_wire sen 0 cap_cmim w=2.9u l=2.9u
Xfar_nor2 open_far1 dwl_far 0 vdd 0 sg13g2_nor2_1
Xfar_nor3 open_far2 dwl_far 0 0 vdd 0 sg13g2_nor3_1
Xfar_wire dwl_far 0 cap_cmim w=2.9u l=2.9u

.control
set num_threads=1
save v(dwl_en) v(dwl_far) v(sen)
tran 10p $&tstop
meas tran tdwl_low when v(dwl_en)=$&half rise=1 from=$&tread1
meas tran tfar_low when v(dwl_far)=$&half rise=1 from=$&tread1
meas tran tsen_low when v(sen)=$&half rise=1 from=$&tread1
meas tran tdwl_high when v(dwl_en)=$&half rise=1 from=$&tread2
meas tran tsen_high when v(sen)=$&half rise=1 from=$&tread2
let sen_delay_ns = (tsen_low-tdwl_low)*1e9
let dwl_far_ns = (tfar_low-tdwl_low)*1e9
let sen_delay_tmargin_ns = (tsen_high-tdwl_high)*1e9
print sen_delay_ns
print dwl_far_ns
print sen_delay_tmargin_ns
.endc
.end
