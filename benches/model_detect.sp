Hohvik model testbench: transition detector, read, write and address starts

.param tedge=100p
.param tread=20n
.param twrite=35n
.param taddress=50n
.param tstop=62n
.csparam tread={tread}
.csparam twrite={twrite}
.csparam taddress={taddress}
.csparam tstop={tstop}
.csparam half={vdd/2}

* SUPPLY
Vsupply vdd 0 PWL(0 0 10n {vdd})

* INPUT SOURCES AND KIT DRIVERS
* A read by RE, a write by WE, then a read by A0 while RE is high. The enable register is
* reset after each pulse, as the timing control would.
Vsrc_re src_re 0 PWL(0 0 {tread} 0 {tread+tedge} {vdd} {tread+8n} {vdd} {tread+8n+tedge} 0
+ {taddress-6n} 0 {taddress-6n+tedge} {vdd})
Vsrc_we src_we 0 PWL(0 0 {twrite} 0 {twrite+tedge} {vdd} {twrite+8n} {vdd} {twrite+8n+tedge} 0)
Vsrc_a0 src_a0 0 PWL(0 0 {taddress} 0 {taddress+tedge} {vdd})
Vsrc_rst src_rst 0 PWL(0 0 {tread+6n} 0 {tread+6n+tedge} {vdd} {tread+7n} {vdd} {tread+7n+tedge} 0
+ {twrite+6n} 0 {twrite+6n+tedge} {vdd} {twrite+7n} {vdd} {twrite+7n+tedge} 0
+ {taddress-3n} 0 {taddress-3n+tedge} {vdd} {taddress-2n} {vdd} {taddress-2n+tedge} 0)
Vsrc_low src_low 0 0
Xdrive_re re src_re vdd 0 sg13g2_buf_2
Xdrive_we we src_we vdd 0 sg13g2_buf_2
Xdrive_a0 a0 src_a0 vdd 0 sg13g2_buf_2
Xdrive_a1 a1 src_low vdd 0 sg13g2_buf_2
Xdrive_a2 a2 src_low vdd 0 sg13g2_buf_2
Xdrive_a3 a3 src_low vdd 0 sg13g2_buf_2
Xdrive_rst rst src_rst vdd 0 sg13g2_buf_2

* DETECTOR AND ITS LOADS
* The decoder shares the address pins. ATD drives the enable register and the timing
* control's input inverter.
Xdetect a0 a1 a2 a3 re we atd vdd 0 transition_detector
Xdecode a0 a1 a2 a3 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15
+ vdd 0 row_decoder
Xregister atd rst rwen vdd 0 enable_register
Xatd_load atdb atd vdd 0 tc_inv

.control
set num_threads=1
save v(re) v(we) v(a0) v(atd)
tran 10p $&tstop
meas tran tre when v(re)=$&half rise=1 from=$&tread
meas tran tread_rise when v(atd)=$&half rise=1 from=$&tread
meas tran tread_fall when v(atd)=$&half fall=1 from=$&tread
meas tran twe when v(we)=$&half rise=1 from=$&twrite
meas tran twrite_rise when v(atd)=$&half rise=1 from=$&twrite
meas tran twrite_fall when v(atd)=$&half fall=1 from=$&twrite
meas tran ta0 when v(a0)=$&half rise=1 from=$&taddress
meas tran taddress_rise when v(atd)=$&half rise=1 from=$&taddress
meas tran taddress_fall when v(atd)=$&half fall=1 from=$&taddress
let detect_ns = (tread_rise-tre)*1e9
let pulse_ns = (tread_fall-tread_rise)*1e9
let detect_write_ns = (twrite_rise-twe)*1e9
let pulse_write_ns = (twrite_fall-twrite_rise)*1e9
let detect_address_ns = (taddress_rise-ta0)*1e9
let pulse_address_ns = (taddress_fall-taddress_rise)*1e9
print detect_ns
print pulse_ns
print detect_write_ns
print pulse_write_ns
print detect_address_ns
print pulse_address_ns
.endc
.end
