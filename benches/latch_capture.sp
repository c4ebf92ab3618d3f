Hohvik latch capture testbench: far sense latch on the array's LE wire

.param tedge=100p
.param t1=30n
.param t2=40n
.param width=2n
.param tstop=50n
.csparam t2={t2}
.csparam tstop={tstop}
.csparam half={vdd/2}

* SUPPLY
Vsupply vdd 0 PWL(0 0 20n {vdd})

* BITLINE AND LATCH ENABLE SOURCES
* The bitline is high for the first enable pulse and low for the second, so the far latch must flip.
Vsrc_rbl src_rbl 0 PWL(0 {vdd} 35n {vdd} {35n+tedge} 0)
Vsrc_le src_le 0 PWL(0 0 {t1} 0 {t1+tedge} {vdd} {t1+width} {vdd} {t1+width+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+width} {vdd} {t2+width+tedge} 0)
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
meas tran thold when v(xfar.hold_b)=$&half rise=1 from=$&t2
let wire_ps = (tle_far-tle_near)*1e12
let capture_ps = (thold-tle_far)*1e12
print wire_ps
print capture_ps
.endc
.end
