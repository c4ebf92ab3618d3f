Hohvik macro testbench: write then read all 16 words

.include ../macro/hohvik.spice

* With the default charge tolerance of 10 fC the step control strides through the
* self-timed edges, and three of ten runs stopped with "timestep too small".
.option chgtol=1e-15
.option klu

.param pattern=0
* The cycle is 1 ns of setup and hold around WE plus 1.25 times the longest start
* to ACK at the slowest corner of each supply. The macro testbench at pattern 0
* (signoff sim, schematic, 18 ns and 8 ns cycles, before the LE pulse was added)
* measured 13.06 ns at ss_cold, 4.87 ns at tt and 3.95 ns at ff_hot.
.param cyc={vdd < 1.0 ? 18n : vdd < 1.26 ? 8n : 6n}
.param tedge=100p
.param tsetup=0.5n
* The first operation comes 35 ns after the supply ramp. The power-on signal releases up to
* 4.4 ns after a 40 ns ramp (power-up testbench, ss_cold), and an earlier cell that released
* up to 17 ns after it lost a first write at 60 ns.
.param t0=80n
.param tidle={t0+32*cyc+30n}
.param tstop={t0+32*cyc+50n}
.csparam tidle={tidle}
.csparam tstop={tstop}

* SUPPLIES
* The macro and the kit drivers have separate sources, so the macro's own current is measured.
Vmacro vdd_macro 0 PWL(0 0 5n 0 45n {vdd})
Vio vdd_io 0 PWL(0 0 5n 0 45n {vdd})

* ADDRESS
* Operation k starts at t0+k*cyc on word k mod 16: 16 writes, then 16 reads.
* Bit b toggles every 2^b cycles, and all four fall together at t0+32*cyc.
Vsrc_a0 src_a0 0 PULSE(0 {vdd} {t0+1*cyc} {tedge} {tedge} {1*cyc-tedge} {2*cyc} 16)
Vsrc_a1 src_a1 0 PULSE(0 {vdd} {t0+2*cyc} {tedge} {tedge} {2*cyc-tedge} {4*cyc} 8)
Vsrc_a2 src_a2 0 PULSE(0 {vdd} {t0+4*cyc} {tedge} {tedge} {4*cyc-tedge} {8*cyc} 4)
Vsrc_a3 src_a3 0 PULSE(0 {vdd} {t0+8*cyc} {tedge} {tedge} {8*cyc-tedge} {16*cyc} 2)

* DATA
* Checkerboard: bit c of word k is (k+c+pattern) mod 2, so odd columns take the
* complement of even ones. D holds after the writes.
Vsrc_d_even src_d_even 0 PULSE({vdd*pattern} {vdd*(1-pattern)} {t0+cyc} {tedge} {tedge} {cyc-tedge} {2*cyc} 8)
Vsrc_d_odd src_d_odd 0 PULSE({vdd*(1-pattern)} {vdd*pattern} {t0+cyc} {tedge} {tedge} {cyc-tedge} {2*cyc} 8)

* ENABLES
* WE rises a setup time after A and D and falls a setup time before the next
* cycle, so it stays high past ACK. RE rises for the first read and falls
* before the address returns to 0, so that change starts nothing.
Vsrc_we src_we 0 PULSE(0 {vdd} {t0+tsetup} {tedge} {tedge} {cyc-2*tsetup-tedge} {cyc} 16)
Vsrc_re src_re 0 PWL(0 0 {t0+16*cyc+tsetup} 0 {t0+16*cyc+tsetup+tedge} {vdd}
+ {t0+32*cyc-tsetup} {vdd} {t0+32*cyc-tsetup+tedge} 0)
Vsrc_tmargin src_tmargin 0 0

* KIT DRIVERS
Xdrive_a0 a0 src_a0 vdd_io 0 sg13g2_buf_2
Xdrive_a1 a1 src_a1 vdd_io 0 sg13g2_buf_2
Xdrive_a2 a2 src_a2 vdd_io 0 sg13g2_buf_2
Xdrive_a3 a3 src_a3 vdd_io 0 sg13g2_buf_2
Xdrive_re re src_re vdd_io 0 sg13g2_buf_2
Xdrive_we we src_we vdd_io 0 sg13g2_buf_2
Xdrive_tmargin tmargin src_tmargin vdd_io 0 sg13g2_buf_2
Xdrive_d0 d0 src_d_even vdd_io 0 sg13g2_buf_2
Xdrive_d1 d1 src_d_odd vdd_io 0 sg13g2_buf_2
Xdrive_d2 d2 src_d_even vdd_io 0 sg13g2_buf_2
Xdrive_d3 d3 src_d_odd vdd_io 0 sg13g2_buf_2
Xdrive_d4 d4 src_d_even vdd_io 0 sg13g2_buf_2
Xdrive_d5 d5 src_d_odd vdd_io 0 sg13g2_buf_2
Xdrive_d6 d6 src_d_even vdd_io 0 sg13g2_buf_2
Xdrive_d7 d7 src_d_odd vdd_io 0 sg13g2_buf_2
Xdrive_d8 d8 src_d_even vdd_io 0 sg13g2_buf_2
Xdrive_d9 d9 src_d_odd vdd_io 0 sg13g2_buf_2
Xdrive_d10 d10 src_d_even vdd_io 0 sg13g2_buf_2
Xdrive_d11 d11 src_d_odd vdd_io 0 sg13g2_buf_2
Xdrive_d12 d12 src_d_even vdd_io 0 sg13g2_buf_2
Xdrive_d13 d13 src_d_odd vdd_io 0 sg13g2_buf_2
Xdrive_d14 d14 src_d_even vdd_io 0 sg13g2_buf_2
Xdrive_d15 d15 src_d_odd vdd_io 0 sg13g2_buf_2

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
save v(vdd_macro) v(a0) v(a1) v(a2) v(a3) v(re) v(we) v(ack)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
save v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
save v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
save v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
save i(vmacro)
tran 500p $&tstop

* STANDBY
meas tran istandby avg i(vmacro) from=$&tidle to=$&tstop
let standby_ua = -istandby*1e6
print standby_ua

* WAVEFORMS FOR THE CHECK
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata macro_waves.txt all
.endc
.end
