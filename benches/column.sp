Hohvik column testbench: read margins at the SEN edge, latched word, trip point in the same run

.include ../macro/hohvik_column.spice

* With the default charge tolerance of 10 fC, more than most nodes here hold, the step control
* strides through edges, and rare mismatch draws then stop with "timestep too small".
.option chgtol=1e-15
.option klu

.param cyc={vdd < 1.0 ? 18n : vdd < 1.26 ? 8n : 6n}
.param tedge=100p
.param tsetup=0.5n
.param tmargin=0
.param t0=1n
.param tstop={t0+5*cyc}
.csparam tlow={t0+cyc}
.csparam trow={t0+3*cyc}
.csparam thigh={t0+4*cyc}
.csparam tlow_done={t0+2*cyc}
.csparam trow_done={t0+4*cyc}
.csparam thigh_done={t0+5*cyc-tsetup}
.csparam tstart={t0/2}
.csparam tstop={tstop}
.csparam half={vdd/2}
.csparam vtop={vdd}

* SUPPLIES
* The run starts from an operating point with both supplies up. The power-up testbench
* covers the ramp and the power-on release.
Vmacro vdd_macro 0 {vdd}
Vio vdd_io 0 {vdd}

* STARTING STATE
* The 15 cells of row 1 hold 1, so they discharge the bitline when read. Of the absent columns'
* cells in row 0, 7 hold 1 and 8 hold 0, as in a checkerboard word. The measured cell holds the
* opposite of its first write, the latch holds 0, the register is idle and the ACK
* flip-flop's master is low. Each is a bistable node that an operating point could otherwise
* leave at its metastable point, so the transient starts from these initial conditions. The DC
* sweep has no nodesets: the sensing inverter's output depends on the bitline alone, and with
* nodesets on these nodes the sweep's first point failed through gmin and source stepping in
* one draw at sf_cold (design notes).
.ic v(xdut.xcol.xb0.q)=0 v(xdut.xcol.xb0.qb)={vdd}
.ic v(xdut.xcol.xb1.q)={vdd} v(xdut.xcol.xb1.qb)=0 v(xdut.xcol.xb2.q)={vdd} v(xdut.xcol.xb2.qb)=0
.ic v(xdut.xcol.xb3.q)={vdd} v(xdut.xcol.xb3.qb)=0 v(xdut.xcol.xb4.q)={vdd} v(xdut.xcol.xb4.qb)=0
.ic v(xdut.xcol.xb5.q)={vdd} v(xdut.xcol.xb5.qb)=0 v(xdut.xcol.xb6.q)={vdd} v(xdut.xcol.xb6.qb)=0
.ic v(xdut.xcol.xb7.q)={vdd} v(xdut.xcol.xb7.qb)=0 v(xdut.xcol.xb8.q)={vdd} v(xdut.xcol.xb8.qb)=0
.ic v(xdut.xcol.xb9.q)={vdd} v(xdut.xcol.xb9.qb)=0 v(xdut.xcol.xb10.q)={vdd} v(xdut.xcol.xb10.qb)=0
.ic v(xdut.xcol.xb11.q)={vdd} v(xdut.xcol.xb11.qb)=0 v(xdut.xcol.xb12.q)={vdd} v(xdut.xcol.xb12.qb)=0
.ic v(xdut.xcol.xb13.q)={vdd} v(xdut.xcol.xb13.qb)=0 v(xdut.xcol.xb14.q)={vdd} v(xdut.xcol.xb14.qb)=0
.ic v(xdut.xcol.xb15.q)={vdd} v(xdut.xcol.xb15.qb)=0
.ic v(xdut.xrow0.xcell1.q)={vdd} v(xdut.xrow0.xcell1.qb)=0
.ic v(xdut.xrow0.xcell2.q)={vdd} v(xdut.xrow0.xcell2.qb)=0
.ic v(xdut.xrow0.xcell3.q)={vdd} v(xdut.xrow0.xcell3.qb)=0
.ic v(xdut.xrow0.xcell4.q)={vdd} v(xdut.xrow0.xcell4.qb)=0
.ic v(xdut.xrow0.xcell5.q)={vdd} v(xdut.xrow0.xcell5.qb)=0
.ic v(xdut.xrow0.xcell6.q)={vdd} v(xdut.xrow0.xcell6.qb)=0
.ic v(xdut.xrow0.xcell7.q)={vdd} v(xdut.xrow0.xcell7.qb)=0
.ic v(xdut.xrow0.xcell8.q)=0 v(xdut.xrow0.xcell8.qb)={vdd}
.ic v(xdut.xrow0.xcell9.q)=0 v(xdut.xrow0.xcell9.qb)={vdd}
.ic v(xdut.xrow0.xcell10.q)=0 v(xdut.xrow0.xcell10.qb)={vdd}
.ic v(xdut.xrow0.xcell11.q)=0 v(xdut.xrow0.xcell11.qb)={vdd}
.ic v(xdut.xrow0.xcell12.q)=0 v(xdut.xrow0.xcell12.qb)={vdd}
.ic v(xdut.xrow0.xcell13.q)=0 v(xdut.xrow0.xcell13.qb)={vdd}
.ic v(xdut.xrow0.xcell14.q)=0 v(xdut.xrow0.xcell14.qb)={vdd}
.ic v(xdut.xrow0.xcell15.q)=0 v(xdut.xrow0.xcell15.qb)={vdd}
.ic v(xdut.xcol.xsense.hold)={vdd} v(xdut.xcol.xsense.hold_b)=0
.ic v(xdut.xregister.idle)={vdd} v(xdut.xregister.busy)=0 v(xdut.xtiming.master)=0

* OPERATIONS
* cycle 0  write 1 to row 0
* cycle 1  read row 0 on RE, a discharging bitline, Q to 1
* cycle 2  write 0 to row 0, then A0 rises with RE low
* cycle 3  read row 1 on RE, 15 discharging cells, Q stays 1
* cycle 4  read row 0 on A0 falling with RE still high, a high bitline against the
*          15 cells of row 1, Q to 0
Vsrc_a0 src_a0 0 PWL(0 0 {t0+3*cyc} 0 {t0+3*cyc+tedge} {vdd} {t0+4*cyc+tsetup} {vdd}
+ {t0+4*cyc+tsetup+tedge} 0)
Vsrc_d src_d 0 PWL(0 {vdd} {t0+2*cyc-tsetup} {vdd} {t0+2*cyc-tsetup+tedge} 0)
Vsrc_we src_we 0 PULSE(0 {vdd} {t0+tsetup} {tedge} {tedge} {cyc-2*tsetup-tedge} {2*cyc} 2)
Vsrc_re src_re 0 PWL(0 0 {t0+cyc+tsetup} 0 {t0+cyc+tsetup+tedge} {vdd} {t0+2*cyc-tsetup} {vdd}
+ {t0+2*cyc-tsetup+tedge} 0 {t0+3*cyc+tsetup} 0 {t0+3*cyc+tsetup+tedge} {vdd})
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
* A kit 3.3 V NMOS joins the bitline to a forcing source, which a DC sweep moves across the
* supply before the transient, so the column's own sensing inverter is read statically with
* the run's mismatch draw. Its gate is at 3.3 V in the sweep, so it stays linear against the
* precharge device and the bitline follows the source. It is 3 um wide, so it can pull the
* bitline through the trip point against the precharge at ff_hot, and split into two fingers,
* so the bitline sees only their shared drain. Its gate is at 0 V in the transient, where that
* drain still slows the discharging bitline: the low margin reads 19 to 29 mV under that of
* the same column without the fixture (nominal devices, five corners).
Vforce_gate force_gate 0 3.3
Rforce_gate force_gate force_on 1k
Vforce rbl_force 0 {vdd}
XFORCE rbl force_on rbl_force 0 sg13_hv_nmos w=3u l=0.45u ng=2

* TIME GRID
* Idle stretches run on 0.5 ns steps. These pulses put a breakpoint every 50 ps from 0.5 ns
* after the start edge of each measured read to about 1.5 ns past the latest SEN edge seen
* (4.5 ns into the read at ss_cold, 1.9 ns at tt), so neither the bitline at the SEN edge nor
* the far latch's edges are read off a coarse step. With breakpoints every 100 ps the latch
* slack at sf_cold read 3.4% over a run at 20 ps steps, and without any the low margin once came
* out 10 mV smaller at tt. Each breakpoint restarts the integration at first order.
.param ngrid={vdd < 1.0 ? 26 : 12}
Vgrid_low grid_low 0 PULSE(0 1m {t0+cyc+1n} 50p 50p 50p 200p {ngrid})
Vgrid_high grid_high 0 PULSE(0 1m {t0+4*cyc+1n} 50p 50p 50p 200p {ngrid})
Rgrid_low grid_low 0 1k
Rgrid_high grid_high 0 1k

.control
set num_threads=1

* TRIP POINT
* A 10 mV sweep of the source finds where the inverter's output crosses its input, and a
* 0.5 mV sweep around it reads the trip point on the bitline. The first sweep starts at VDD,
* where the forcing device leaves the idle column as it is. Started at 0 V, its first point
* did not converge in one draw at sf_cold, through gmin and source stepping alike.
* At -40 C about one draw in a hundred still fails Newton, gmin and source stepping at the first
* point of a sweep, and the transient operating point that ngspice tries last then fails with
* its own steps of 100 ns. With steps of 10 ps over 50 ns it settles the idle column as the
* transient does, and it runs only in the draws where the other three fail (design notes).
optran 1 1 1 10p 50n 0
dc vforce $&vtop 0 -10m
meas dc force_coarse when v(xdut.xcol.xsense.so)=v(rbl)
let fine_from = force_coarse - 12m
let fine_to = force_coarse + 12m
dc vforce $&fine_from $&fine_to 0.5m
meas dc trip find v(rbl) when v(xdut.xcol.xsense.so)=v(rbl)
let trip_mv = trip*1000
print trip_mv
set trip = "$&trip"
alter vforce_gate dc = 0

* OPERATIONS
save v(rbl) v(xdut.sen) v(q) v(ack) v(xdut.xcol.xsense.hold_b)
save v(a0) v(re) v(xdut.rwl0) v(xdut.xreplica.rbl) v(xdut.le15)
tran 500p $&tstop

* MARGINS AT THE SEN EDGE
meas tran tsen_low when v(xdut.sen)=$&half rise=1 from=$&tlow
meas tran tsen_row when v(xdut.sen)=$&half rise=1 from=$&trow
meas tran tsen_high when v(xdut.sen)=$&half rise=1 from=$&thigh
meas tran bitline_low find v(rbl) at=$&tsen_low
meas tran bitline_row find v(rbl) at=$&tsen_row
meas tran bitline_high find v(rbl) at=$&tsen_high
let trip = $trip
let low_margin_mv = (trip-bitline_low)*1000
let high_margin_mv = (bitline_high-trip)*1000
let row_margin_mv = (trip-bitline_row)*1000
let low_margin_excess_mv = low_margin_mv-150
print low_margin_mv
print high_margin_mv
print row_margin_mv
print low_margin_excess_mv

* LATCHED WORD
* The starting word is read before the first operation, and Q after each read, just before
* the next operation starts.
meas tran q_start find v(q) at=$&tstart
meas tran q_low find v(q) at=$&tlow_done
meas tran q_row find v(q) at=$&trow_done
meas tran q_high find v(q) at=$&thigh_done
let latch_errors = (q_start gt $&half) + (q_low lt $&half) + (q_row lt $&half) + (q_high gt $&half)
print latch_errors

* FAR LATCH SLACK
* LE at the far column falling against HOLD_B crossing half the supply, in both measured reads
meas tran thold_low when v(xdut.xcol.xsense.hold_b)=$&half rise=1 from=$&tlow
meas tran tle_low when v(xdut.le15)=$&half fall=1 from=$&tlow
meas tran thold_high when v(xdut.xcol.xsense.hold_b)=$&half fall=1 from=$&thigh
meas tran tle_high when v(xdut.le15)=$&half fall=1 from=$&thigh
let slack_low_ps = (tle_low-thold_low)*1e12
let slack_high_ps = (tle_high-thold_high)*1e12
let latch_slack_ps = slack_low_ps
if slack_high_ps < slack_low_ps
  let latch_slack_ps = slack_high_ps
end
print slack_low_ps
print slack_high_ps
print latch_slack_ps

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
option numdgt=5
wrdata column_waves.txt v(a0) v(re) v(xdut.rwl0) v(xdut.xreplica.rbl) v(xdut.sen) v(xdut.le15) v(rbl) v(q)
.endc
.end
