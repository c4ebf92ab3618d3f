Hohvik address-skew read: A moves from 0011 to 1100 with bits 1:0 leading by skew

.include ../macro/hohvik.spice

.option klu

* 0.25 ns of skew, inside the 0.28 ns that the transition pulse absorbs at ff_hot (address
* testbench, nominal devices), where the pulse is shortest.
.param skew=0.25n
.param cyc=8n
.param tedge=100p
.param tsetup=0.5n
.param t0=60n
.param tstop={t0+5*cyc}
.csparam tstop={tstop}

* SUPPLIES
Vmacro vdd_macro 0 PWL(0 0 5n 0 45n {vdd})
Vio vdd_io 0 PWL(0 0 5n 0 45n {vdd})

* SEQUENCE
* Write 0x5555 to row 3 and 0xAAAA to row 12, read row 3 on RE, then move A to row 12 with RE
* high. Bits 3:2 rise skew after bits 1:0 fall, so the detector sees the passing address 0000.
Vsrc_low src_low 0 PWL(0 {vdd} {t0+cyc} {vdd} {t0+cyc+tedge} 0 {t0+2*cyc} 0 {t0+2*cyc+tedge} {vdd}
+ {t0+3*cyc} {vdd} {t0+3*cyc+tedge} 0)
Vsrc_high src_high 0 PWL(0 0 {t0+cyc} 0 {t0+cyc+tedge} {vdd} {t0+2*cyc} {vdd} {t0+2*cyc+tedge} 0
+ {t0+3*cyc+skew} 0 {t0+3*cyc+skew+tedge} {vdd})
Vsrc_we src_we 0 PULSE(0 {vdd} {t0+tsetup} {tedge} {tedge} {3*cyc/4} {cyc} 2)
Vsrc_re src_re 0 PWL(0 0 {t0+2*cyc+tsetup} 0 {t0+2*cyc+tsetup+tedge} {vdd} {t0+4*cyc} {vdd} {t0+4*cyc+tedge} 0)
Vsrc_even src_even 0 PWL(0 {vdd} {t0+cyc} {vdd} {t0+cyc+tedge} 0)
Vsrc_odd src_odd 0 PWL(0 0 {t0+cyc} 0 {t0+cyc+tedge} {vdd})
Vsrc_tmargin src_tmargin 0 0

* KIT DRIVERS
Xdrive_a0 a0 src_low vdd_io 0 sg13g2_buf_2
Xdrive_a1 a1 src_low vdd_io 0 sg13g2_buf_2
Xdrive_a2 a2 src_high vdd_io 0 sg13g2_buf_2
Xdrive_a3 a3 src_high vdd_io 0 sg13g2_buf_2
Xdrive_re re src_re vdd_io 0 sg13g2_buf_2
Xdrive_we we src_we vdd_io 0 sg13g2_buf_2
Xdrive_tmargin tmargin src_tmargin vdd_io 0 sg13g2_buf_2
Xdrive_d0 d0 src_even vdd_io 0 sg13g2_buf_2
Xdrive_d1 d1 src_odd vdd_io 0 sg13g2_buf_2
Xdrive_d2 d2 src_even vdd_io 0 sg13g2_buf_2
Xdrive_d3 d3 src_odd vdd_io 0 sg13g2_buf_2
Xdrive_d4 d4 src_even vdd_io 0 sg13g2_buf_2
Xdrive_d5 d5 src_odd vdd_io 0 sg13g2_buf_2
Xdrive_d6 d6 src_even vdd_io 0 sg13g2_buf_2
Xdrive_d7 d7 src_odd vdd_io 0 sg13g2_buf_2
Xdrive_d8 d8 src_even vdd_io 0 sg13g2_buf_2
Xdrive_d9 d9 src_odd vdd_io 0 sg13g2_buf_2
Xdrive_d10 d10 src_even vdd_io 0 sg13g2_buf_2
Xdrive_d11 d11 src_odd vdd_io 0 sg13g2_buf_2
Xdrive_d12 d12 src_even vdd_io 0 sg13g2_buf_2
Xdrive_d13 d13 src_odd vdd_io 0 sg13g2_buf_2
Xdrive_d14 d14 src_even vdd_io 0 sg13g2_buf_2
Xdrive_d15 d15 src_odd vdd_io 0 sg13g2_buf_2

* MACRO
Xdut a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 re we tmargin ack vdd_macro 0 hohvik

* OUTPUT LOADS
Xload_q0 open_q0 q0 vdd_io 0 sg13g2_buf_1
Xload_q1 open_q1 q1 vdd_io 0 sg13g2_buf_1
Xload_q2 open_q2 q2 vdd_io 0 sg13g2_buf_1
Xload_q3 open_q3 q3 vdd_io 0 sg13g2_buf_1
Xload_q4 open_q4 q4 vdd_io 0 sg13g2_buf_1
Xload_q5 open_q5 q5 vdd_io 0 sg13g2_buf_1
Xload_q6 open_q6 q6 vdd_io 0 sg13g2_buf_1
Xload_q7 open_q7 q7 vdd_io 0 sg13g2_buf_1
Xload_q8 open_q8 q8 vdd_io 0 sg13g2_buf_1
Xload_q9 open_q9 q9 vdd_io 0 sg13g2_buf_1
Xload_q10 open_q10 q10 vdd_io 0 sg13g2_buf_1
Xload_q11 open_q11 q11 vdd_io 0 sg13g2_buf_1
Xload_q12 open_q12 q12 vdd_io 0 sg13g2_buf_1
Xload_q13 open_q13 q13 vdd_io 0 sg13g2_buf_1
Xload_q14 open_q14 q14 vdd_io 0 sg13g2_buf_1
Xload_q15 open_q15 q15 vdd_io 0 sg13g2_buf_1
Xload_ack open_ack ack vdd_io 0 sg13g2_buf_1

.control
set num_threads=1
tran 500p $&tstop
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata macro_waves.txt v(vdd_macro) v(a0) v(a1) v(a2) v(a3) v(re) v(we) v(ack)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
.endc
.end
