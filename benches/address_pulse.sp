Hohvik address pulse testbench: transition pulse width against the row decoder delay

.param tedge=100p
.param tre=20n
.param ta=30n
.param tb=40n
.param tstop=50n
.csparam ta={ta}
.csparam tb={tb}
.csparam tstop={tstop}
.csparam half={vdd/2}

* SUPPLY
Vsupply vdd 0 PWL(0 0 10n {vdd})

* INPUT SOURCES AND KIT DRIVERS
* RE rises first, then A0 rises and falls while RE is high, each change a read start.
Vsrc_re src_re 0 PWL(0 0 {tre} 0 {tre+tedge} {vdd})
Vsrc_a0 src_a0 0 PWL(0 0 {ta} 0 {ta+tedge} {vdd} {tb} {vdd} {tb+tedge} 0)
Vsrc_low src_low 0 0
Xdrive_re re src_re vdd 0 sg13g2_buf_2
Xdrive_a0 a0 src_a0 vdd 0 sg13g2_buf_2
Xdrive_a1 a1 src_low vdd 0 sg13g2_buf_2
Xdrive_a2 a2 src_low vdd 0 sg13g2_buf_2
Xdrive_a3 a3 src_low vdd 0 sg13g2_buf_2
Xdrive_we we src_low vdd 0 sg13g2_buf_2

* DETECTOR, DECODER AND THEIR LOADS
* A kit inverter stands for the timing control's ATD input, a little heavier than its own.
Xdetect a0 a1 a2 a3 re we atd vdd 0 transition_detector
Xregister atd rst rwen vdd 0 enable_register
Xatd_load atdb atd vdd 0 sg13g2_inv_1
Vrst rst 0 0
Xdecode a0 a1 a2 a3 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 vdd 0 row_decoder
XWL0 dec0 0 0 rwl0 wwl0 vdd 0 wordline_driver
XWL1 dec1 0 0 rwl1 wwl1 vdd 0 wordline_driver
XWL2 dec2 0 0 rwl2 wwl2 vdd 0 wordline_driver
XWL3 dec3 0 0 rwl3 wwl3 vdd 0 wordline_driver
XWL4 dec4 0 0 rwl4 wwl4 vdd 0 wordline_driver
XWL5 dec5 0 0 rwl5 wwl5 vdd 0 wordline_driver
XWL6 dec6 0 0 rwl6 wwl6 vdd 0 wordline_driver
XWL7 dec7 0 0 rwl7 wwl7 vdd 0 wordline_driver
XWL8 dec8 0 0 rwl8 wwl8 vdd 0 wordline_driver
XWL9 dec9 0 0 rwl9 wwl9 vdd 0 wordline_driver
XWL10 dec10 0 0 rwl10 wwl10 vdd 0 wordline_driver
XWL11 dec11 0 0 rwl11 wwl11 vdd 0 wordline_driver
XWL12 dec12 0 0 rwl12 wwl12 vdd 0 wordline_driver
XWL13 dec13 0 0 rwl13 wwl13 vdd 0 wordline_driver
XWL14 dec14 0 0 rwl14 wwl14 vdd 0 wordline_driver
XWL15 dec15 0 0 rwl15 wwl15 vdd 0 wordline_driver

.control
set num_threads=1
save v(a0) v(atd) v(dec0) v(dec1)
tran 10p $&tstop
meas tran trise_a when v(a0)=$&half rise=1 from=$&ta
meas tran tatd_rise_a when v(atd)=$&half rise=1 from=$&ta
meas tran tatd_fall_a when v(atd)=$&half fall=1 from=$&ta
meas tran tdec1_rise when v(dec1)=$&half rise=1 from=$&ta
meas tran tdec0_fall when v(dec0)=$&half fall=1 from=$&ta
meas tran tfall_a when v(a0)=$&half fall=1 from=$&tb
meas tran tatd_rise_b when v(atd)=$&half rise=1 from=$&tb
meas tran tatd_fall_b when v(atd)=$&half fall=1 from=$&tb
meas tran tdec0_rise when v(dec0)=$&half rise=1 from=$&tb
meas tran tdec1_fall when v(dec1)=$&half fall=1 from=$&tb
let pulse_rise_ns = (tatd_fall_a-tatd_rise_a)*1e9
let pulse_fall_ns = (tatd_fall_b-tatd_rise_b)*1e9
let pulse_ns = min(pulse_rise_ns, pulse_fall_ns)
let decode_rise_ns = (max(tdec1_rise, tdec0_fall)-trise_a)*1e9
let decode_fall_ns = (max(tdec0_rise, tdec1_fall)-tfall_a)*1e9
let decode_ns = max(decode_rise_ns, decode_fall_ns)
let cover = pulse_ns/decode_ns
let enable_ns = max(tatd_fall_a-trise_a, tatd_fall_b-tfall_a)*1e9
print pulse_ns
print decode_ns
print cover
print enable_ns
.endc
.end
