Hohvik power-up testbench: control path settles idle after a supply ramp, every input low

.param ramp=40n
.param tstop={ramp+100n}
.csparam ramp={ramp}
.csparam tstop={tstop}
.csparam tquiet={ramp+60n}
.csparam tmax={max(ramp/3000, 1n)}
.csparam supply={vdd}

* SUPPLIES
* The drivers' own supply is up within 40 ns, so every input is held low while the macro ramps.
Vmacro vdd_macro 0 PWL(0 0 {ramp} {vdd})
Vio vdd_io 0 PWL(0 0 {min(ramp, 40n)} {vdd})

* INPUT SOURCES AND KIT DRIVERS
Vsrc_low src_low 0 0
Xdrive_a0 a0 src_low vdd_io 0 sg13g2_buf_2
Xdrive_a1 a1 src_low vdd_io 0 sg13g2_buf_2
Xdrive_a2 a2 src_low vdd_io 0 sg13g2_buf_2
Xdrive_a3 a3 src_low vdd_io 0 sg13g2_buf_2
Xdrive_re re src_low vdd_io 0 sg13g2_buf_2
Xdrive_we we src_low vdd_io 0 sg13g2_buf_2
Xdrive_tmargin tmargin src_low vdd_io 0 sg13g2_buf_2

* CONTROL PATH
* The same instances and nets as the macro. LE comes back from the far column as LE_FAR.
XDETECT a0 a1 a2 a3 re we atd vdd_macro 0 transition_detector
XREGISTER atd rst rwen vdd_macro 0 enable_register
XPOWER por vdd_macro 0 power_on
XTIMING rwen atd we sen le dwl_far por rd_en wr_en dwl_en pre_b wen le rst ack vdd_macro 0 timing_control
XREPLICA dwl_en pre_b tmargin sen dwl_far vdd_macro 0 replica_column

* CONTROL WIRES
* The macro's lumped wire loads, with the gates they reach at 1.7 fF per um: the equivalent of 1.45 um
* on LE (2.47 fF), 2.0 um on PRE_B (3.40 fF) and 0.9 um on WEN (1.53 fF) in each of the 16 columns,
* and 1.7 um on RD_EN and on WR_EN (2.89 fF) in each of the 16 wordline drivers. The decoder and
* the wordline drivers are left out, because every input is held low.
Cle le 0 65.63f
Cpre_b pre_b 0 68.27f
Cwen wen 0 37.54f
Csen sen 0 13.06f
Cdwl_far dwl_far 0 13.06f
Crd_en rd_en 0 54.40f
Cwr_en wr_en 0 54.40f
Xload_ack open_ack ack vdd_io 0 sg13g2_buf_1

* TIME GRID
* A breakpoint at the 90% point and one 0.1 ns after it, so a path that is already idle there
* is judged on that step and not across a coarse one.
Vgrid grid 0 PWL(0 0 {0.9*ramp} 0 {0.9*ramp+0.1n} 1m)
Rgrid grid 0 1k

* Near threshold at ss_cold, steps sized by the default charge tolerance of 10 fC stride through
* edges and then collapse ("timestep too small" at about 0.5 V of supply). The tight charge
* tolerance and reltol, with steps of at most 1/1000 of the slow ramp, let all 60 draws at
* ss_cold and sf_cold finish, where steps of 1/300 left 3 of 300 runs stopped. With the heavier
* LE load of the resized latch, steps of 1/1000 left one run of 300 stopped (ss_cold, 10 us ramp,
* sample 26, at 6.3 us on WE), and a 0.1 fC tolerance left three others. Steps of at most 1/3000
* of the slow ramp let all 300 finish.
.option reltol=1e-4 chgtol=1e-15
.option klu

* The time step may grow to 1/3000 of the slow ramp, because a run costs by activity and not by
* simulated time. Idle is judged against the supply at each instant: POR released, RWEN, PRE_B and
* SEN low, and the replica bitline within 5% of the supply. bad is high until the supply reaches 90% and
* wherever the path is not idle, so its last fall is the settling time. A path that is not idle at
* the end of the run is lifted clear of the threshold, so that measure fails and gives no figure.
.control
set num_threads=1
save v(vdd_macro) v(rwen) v(pre_b) v(sen) v(xreplica.rbl) v(por) i(vmacro)
tran 0.5n $&tstop 0 $&tmax
meas tran t90 when v(vdd_macro)=$&supply*0.9 rise=1
let s = v(vdd_macro)
let busy = v(rwen) gt 0.5*s
let closed = v(pre_b) gt 0.5*s
let sensed = v(sen) gt 0.5*s
let low = v(xreplica.rbl) lt 0.95*s
let held = v(por) gt 0.5*s
let early = time le $&t90
let bad = (early + held + busy + closed + sensed + low) gt 0.5
let final = bad[length(bad)-1]
let judged = bad+2*final
meas tran tidle when judged=0.5 fall=last
let settle_ns = (tidle-t90)*1e9
print settle_ns

* IDLE CURRENT
* An analog figure beside the settling time, which shows that each mismatch draw acts.
meas tran idle_current avg i(vmacro) from=$&tquiet to=$&tstop
let idle_na = -idle_current*1e9
print idle_na

* POR RELEASE LEVEL
let por_half = v(por) - 0.5*s
meas tran trelease when por_half=0 fall=last
meas tran release_supply find v(vdd_macro) at=trelease
let por_release_v = release_supply
print por_release_v
.endc
.end
