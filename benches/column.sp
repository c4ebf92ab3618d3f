Hohvik column testbench: read margins at the SEN edge, latched word, trip point in the same run

.include ../macro/hohvik_column.spice

* With the default charge tolerance of 10 fC, more than most nodes here hold, the step control
* strides through edges, and rare mismatch draws then stop with "timestep too small".
.option chgtol=1e-15

.param cyc={vdd < 1.0 ? 18n : vdd < 1.26 ? 8n : 6n}
.param tedge=100p
.param tsetup=0.5n
.param tmargin=0
* The first operation comes 35 ns after the supply ramp. The power-on signal releases up to
* 4.4 ns after a 40 ns ramp (power-up testbench, ss_cold), and an earlier cell that released
* up to 17 ns after it lost a first write at 60 ns.
.param t0=80n
.param tramp={t0+6*cyc+5n}
.param tstop={tramp+82n}
.csparam thigh={t0+3*cyc}
.csparam tlow={t0+5*cyc}
.csparam tfirst_done={t0+2*cyc}
.csparam thigh_done={t0+4*cyc}
.csparam tlow_done={t0+6*cyc}
.csparam tramp={tramp}
.csparam tturn={tramp+40n}
.csparam tstop={tstop}
.csparam half={vdd/2}

* SUPPLIES
* The macro and the kit drivers have separate sources, so the macro's own current is measured.
* The drivers' supply is up first. In a shared ramp, 3 of 300 draws at ss_cold stopped with
* "timestep too small" on a driver's node at about 41 ns.
Vmacro vdd_macro 0 PWL(0 0 5n 0 45n {vdd})
Vio vdd_io 0 PWL(0 0 5n 0 25n {vdd})

* OPERATIONS
* cycle 0  write 1 to row 1, which holds the other 15 cells, so they all discharge
* cycle 1  read row 1, which sets Q to 1
* cycle 2  write 0 to row 0
* cycle 3  read row 0, a high bitline against 15 discharging cells, Q to 0
* cycle 4  write 1 to row 0
* cycle 5  read row 0, a discharging bitline, Q to 1
Vsrc_a0 src_a0 0 PWL(0 0 {t0-tsetup} 0 {t0-tsetup+tedge} {vdd} {t0+2*cyc} {vdd} {t0+2*cyc+tedge} 0)
Vsrc_d src_d 0 PULSE(0 {vdd} {t0-tsetup} {tedge} {tedge} {2*cyc-tedge} {4*cyc} 2)
Vsrc_we src_we 0 PULSE(0 {vdd} {t0+tsetup} {tedge} {tedge} {cyc-2*tsetup-tedge} {2*cyc} 3)
Vsrc_re src_re 0 PULSE(0 {vdd} {t0+cyc+tsetup} {tedge} {tedge} {cyc-2*tsetup-tedge} {2*cyc} 3)
Vsrc_low src_low 0 0
Vsrc_tmargin src_tmargin 0 {tmargin*vdd}

* KIT DRIVERS
Xdrive_a0 a0 src_a0 vdd_io 0 sg13g2_buf_2
Xdrive_a1 a1 src_low vdd_io 0 sg13g2_buf_2
Xdrive_a2 a2 src_low vdd_io 0 sg13g2_buf_2
Xdrive_a3 a3 src_low vdd_io 0 sg13g2_buf_2
Xdrive_re re src_re vdd_io 0 sg13g2_buf_2
Xdrive_we we src_we vdd_io 0 sg13g2_buf_2
Xdrive_d d src_d vdd_io 0 sg13g2_buf_2
Xdrive_tmargin tmargin src_tmargin vdd_io 0 sg13g2_buf_2

* MACRO SLICE
Xdut a0 a1 a2 a3 d q re we tmargin ack rbl vdd_macro 0 hohvik_column

* OUTPUT LOADS
Xload_q open_q q vdd_io 0 sg13g2_buf_1
Xload_ack open_ack ack vdd_io 0 sg13g2_buf_1

* TRIP POINT FIXTURE
* After the reads a kit 3.3 V NMOS joins the bitline to a source that falls from
* VDD to 0 V in 40 ns and rises back in another 40 ns, so the trip point of the
* column's own sensing inverter is found in the same run with the same mismatch
* draw. Its gate is driven to 3.3 V, so it stays in its linear region against the
* precharge device, which is on while the macro is idle, and the bitline follows
* the source. A core device with its gate at VDD saturates there instead, and the
* bitline then snaps through the trip point. The sensing inverter lags the source by
* tens of mV at ss_cold, about as much on the way down as on the way up, so the
* mean of the two crossings is taken. It is 3 um wide because at ff_hot a 1 um device
* could not pull the bitline through the trip point against the precharge. Off during
* the reads, it adds about 2 fF of drain to the bitline, which lowers the low margin
* (536 against 564 mV at tt), so the testbench errs on the safe side.
Vforce_gate force_gate 0 PWL(0 0 {tramp-5n} 0 {tramp-4n} 3.3)
Rforce_gate force_gate force_on 1k
Vforce rbl_force 0 PWL(0 0 5n 0 45n {vdd} {tramp} {vdd} {tramp+40n} 0 {tramp+80n} {vdd})
XFORCE rbl force_on rbl_force 0 sg13_hv_nmos w=3u l=0.45u

* TIME GRID
* Idle stretches run on 0.5 ns steps. These pulses put a breakpoint every 100 ps from
* 1 ns into each measured read to about 1.5 ns past the latest SEN edge seen (4.4 ns into
* the read at ss_cold, 2.1 ns at tt), so the bitline at the SEN edge is not read off a
* coarse step. Without them the low margin came out 10 mV smaller at tt. Each breakpoint
* restarts the integration at first order, so every ns of grid costs about 50 points.
.param ngrid={vdd < 1.0 ? 13 : 6}
Vgrid_high grid_high 0 PULSE(0 1m {t0+3*cyc+1n} 100p 100p 100p 400p {ngrid})
Vgrid_low grid_low 0 PULSE(0 1m {t0+5*cyc+1n} 100p 100p 100p 400p {ngrid})
Rgrid_high grid_high 0 1k
Rgrid_low grid_low 0 1k

* A second grid covers the end of the macro's supply ramp, from 26 to 46 ns. Sample 5 at
* ss_cold stopped there with "timestep too small" on the WE driver's output at 43.8 ns, and
* with breakpoints every 100 ps it finishes. Sample 1 gave the same margins to 0.01 mV with and
* without them.
Vgrid_ramp grid_ramp 0 PULSE(0 1m 26n 100p 100p 100p 400p 50)
Rgrid_ramp grid_ramp 0 1k

.control
set num_threads=1
save v(rbl) v(xdut.sen) v(xdut.xcol.xsense.so) v(q) v(ack)
save v(a0) v(re) v(xdut.rwl0) v(xdut.xreplica.rbl) v(xdut.le15)
tran 500p $&tstop

* MARGINS AT THE SEN EDGE
meas tran tsen_high when v(xdut.sen)=$&half rise=1 from=$&thigh
meas tran tsen_low when v(xdut.sen)=$&half rise=1 from=$&tlow
meas tran bitline_high find v(rbl) at=$&tsen_high
meas tran bitline_low find v(rbl) at=$&tsen_low
meas tran ttrip_down when v(xdut.xcol.xsense.so)=v(rbl) from=$&tramp to=$&tturn
meas tran ttrip_up when v(xdut.xcol.xsense.so)=v(rbl) from=$&tturn
meas tran trip_down find v(rbl) at=$&ttrip_down
meas tran trip_up find v(rbl) at=$&ttrip_up
let trip = (trip_down+trip_up)/2
let trip_mv = trip*1000
let low_margin_mv = (trip-bitline_low)*1000
let high_margin_mv = (bitline_high-trip)*1000
print trip_mv
print low_margin_mv
print high_margin_mv

* LATCHED WORD
* Q is read just before the next operation starts, after each of the three reads.
meas tran q_first find v(q) at=$&tfirst_done
meas tran q_high find v(q) at=$&thigh_done
meas tran q_low find v(q) at=$&tlow_done
let latch_errors = (q_first lt $&half) + (q_high gt $&half) + (q_low lt $&half)
print latch_errors

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
option numdgt=5
wrdata column_waves.txt v(a0) v(re) v(xdut.rwl0) v(xdut.xreplica.rbl) v(xdut.sen) v(xdut.le15) v(rbl) v(q)
.endc
.end
