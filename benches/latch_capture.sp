Hohvik latch capture testbench: far sense latch on the array's LE wire

.param tedge=100p
.param t1=30n
.param t2=40n
.param t3=50n
.param width=2n
.param tstop=60n
.csparam t2={t2}
.csparam t3={t3}
.csparam tstop={tstop}
.csparam half={vdd/2}

* SUPPLY
Vsupply vdd 0 PWL(0 0 20n {vdd})

* BITLINE AND LATCH ENABLE SOURCES
* The bitline is high for the first enable pulse, low for the second and high again for the third,
* so the far latch flips HOLD_B up on the second pulse and down on the third.
Vsrc_rbl src_rbl 0 PWL(0 {vdd} 35n {vdd} {35n+tedge} 0 45n 0 {45n+tedge} {vdd})
Vsrc_le src_le 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t1+width} {vdd} {t1+width+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+width} {vdd} {t2+width+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+width} {vdd} {t3+width+tedge} 0)
Xdrive_rbl rbl src_rbl vdd 0 sg13g2_buf_2
Xdrive_le le_in src_le vdd 0 sg13g2_buf_2

* LE DRIVER
* A kit inverter of the timing control's LE driver strength.
Xleb leb le_in vdd 0 sg13g2_inv_1
Xle le leb vdd 0 sg13g2_inv_4

* LE WIRE
* Out to the far column and back, 2 x 77 um of Metal2 in four sections.
R1 le le1 96
R2 le1 le2 96
R3 le2 le3 96
R4 le3 le_far 96
C0 le 0 3.3f
C1 le1 0 6.5f
C2 le2 0 6.5f
C3 le3 0 6.5f
C4 le_far 0 3.3f

* LATCHES
* Fifteen columns load the wire, the far one is measured.
XL0 rbl le q0 vdd 0 sense_latch
XL1 rbl le q1 vdd 0 sense_latch
XL2 rbl le q2 vdd 0 sense_latch
XL3 rbl le q3 vdd 0 sense_latch
XL4 rbl le1 q4 vdd 0 sense_latch
XL5 rbl le1 q5 vdd 0 sense_latch
XL6 rbl le1 q6 vdd 0 sense_latch
XL7 rbl le1 q7 vdd 0 sense_latch
XL8 rbl le1 q8 vdd 0 sense_latch
XL9 rbl le1 q9 vdd 0 sense_latch
XL10 rbl le2 q10 vdd 0 sense_latch
XL11 rbl le2 q11 vdd 0 sense_latch
XL12 rbl le2 q12 vdd 0 sense_latch
XL13 rbl le2 q13 vdd 0 sense_latch
XL14 rbl le2 q14 vdd 0 sense_latch
XFAR rbl le2 qfar vdd 0 sense_latch
Xload_q open_q qfar vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(le) v(le2) v(xfar.hold) v(xfar.hold_b) v(qfar)
tran 20p $&tstop
meas tran tle_near when v(le)=$&half rise=1 from=$&t2
meas tran tle_far when v(le2)=$&half rise=1 from=$&t2
meas tran thold_rise when v(xfar.hold_b)=$&half rise=1 from=$&t2
meas tran tle_far_fall when v(le2)=$&half rise=1 from=$&t3
meas tran thold_fall when v(xfar.hold_b)=$&half fall=1 from=$&t3
let wire_ps = (tle_far-tle_near)*1e12
let capture_rise_ps = (thold_rise-tle_far)*1e12
let capture_fall_ps = (thold_fall-tle_far_fall)*1e12
let capture_ps = max(capture_rise_ps, capture_fall_ps)
print wire_ps
print capture_rise_ps
print capture_fall_ps
print capture_ps
.endc
.end
