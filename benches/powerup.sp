Hohvik power-up testbench: control path settles idle after a supply ramp, every input low

.param ramp=40n
.param tstop={ramp+150n}
.csparam ramp={ramp}
.csparam tstop={tstop}
.csparam tquiet={ramp+100n}
.csparam tmax={max(ramp/1000, 0.4n)}
.csparam supply={vdd}

* SUPPLIES
Vmacro vdd_macro 0 PWL(0 0 {ramp} {vdd})
Vio vdd_io 0 PWL(0 0 {ramp} {vdd})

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
XDECODE a0 a1 a2 a3 dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 vdd_macro 0 row_decoder
XREPLICA dwl_en pre_b tmargin sen dwl_far vdd_macro 0 replica_column

* CONTROL WIRES
* The macro's lumped wire loads, with the 16 columns' gates at 1.7 fF per um: 1.0 um on LE
* (1.70 fF), 2.0 um on PRE_B (3.40 fF) and 0.9 um on WEN (1.53 fF) per column.
Cle le 0 53.31f
Cpre_b pre_b 0 68.27f
Cwen wen 0 37.54f
Csen sen 0 13.06f
Cdwl_far dwl_far 0 13.06f
Crd_en rd_en 0 8.16f
Cwr_en wr_en 0 8.16f
Xload_ack open_ack ack vdd_io 0 sg13g2_buf_1

* TIME GRID
* A breakpoint at the 90% point and one 0.1 ns after it, so a path that is already idle there
* is judged on that step and not across a coarse one.
Vgrid grid 0 PWL(0 0 {0.9*ramp} 0 {0.9*ramp+0.1n} 1m)
Rgrid grid 0 1k

* ROWS
* Sixteen wordline drivers load the enables. Each wordline carries its wire and the gates of
* its 16 cells: 0.75 um on RWL (1.28 fF) and 0.8 um on WWL (1.36 fF) each.
XWL0 dec0 rd_en wr_en rwl0 wwl0 vdd_macro 0 wordline_driver
XWL1 dec1 rd_en wr_en rwl1 wwl1 vdd_macro 0 wordline_driver
XWL2 dec2 rd_en wr_en rwl2 wwl2 vdd_macro 0 wordline_driver
XWL3 dec3 rd_en wr_en rwl3 wwl3 vdd_macro 0 wordline_driver
XWL4 dec4 rd_en wr_en rwl4 wwl4 vdd_macro 0 wordline_driver
XWL5 dec5 rd_en wr_en rwl5 wwl5 vdd_macro 0 wordline_driver
XWL6 dec6 rd_en wr_en rwl6 wwl6 vdd_macro 0 wordline_driver
XWL7 dec7 rd_en wr_en rwl7 wwl7 vdd_macro 0 wordline_driver
XWL8 dec8 rd_en wr_en rwl8 wwl8 vdd_macro 0 wordline_driver
XWL9 dec9 rd_en wr_en rwl9 wwl9 vdd_macro 0 wordline_driver
XWL10 dec10 rd_en wr_en rwl10 wwl10 vdd_macro 0 wordline_driver
XWL11 dec11 rd_en wr_en rwl11 wwl11 vdd_macro 0 wordline_driver
XWL12 dec12 rd_en wr_en rwl12 wwl12 vdd_macro 0 wordline_driver
XWL13 dec13 rd_en wr_en rwl13 wwl13 vdd_macro 0 wordline_driver
XWL14 dec14 rd_en wr_en rwl14 wwl14 vdd_macro 0 wordline_driver
XWL15 dec15 rd_en wr_en rwl15 wwl15 vdd_macro 0 wordline_driver
Crwl0 rwl0 0 33.54f
Cwwl0 wwl0 0 34.82f
Crwl1 rwl1 0 33.54f
Cwwl1 wwl1 0 34.82f
Crwl2 rwl2 0 33.54f
Cwwl2 wwl2 0 34.82f
Crwl3 rwl3 0 33.54f
Cwwl3 wwl3 0 34.82f
Crwl4 rwl4 0 33.54f
Cwwl4 wwl4 0 34.82f
Crwl5 rwl5 0 33.54f
Cwwl5 wwl5 0 34.82f
Crwl6 rwl6 0 33.54f
Cwwl6 wwl6 0 34.82f
Crwl7 rwl7 0 33.54f
Cwwl7 wwl7 0 34.82f
Crwl8 rwl8 0 33.54f
Cwwl8 wwl8 0 34.82f
Crwl9 rwl9 0 33.54f
Cwwl9 wwl9 0 34.82f
Crwl10 rwl10 0 33.54f
Cwwl10 wwl10 0 34.82f
Crwl11 rwl11 0 33.54f
Cwwl11 wwl11 0 34.82f
Crwl12 rwl12 0 33.54f
Cwwl12 wwl12 0 34.82f
Crwl13 rwl13 0 33.54f
Cwwl13 wwl13 0 34.82f
Crwl14 rwl14 0 33.54f
Cwwl14 wwl14 0 34.82f
Crwl15 rwl15 0 33.54f
Cwwl15 wwl15 0 34.82f

* With steps of 1/100 of the ramp, 9 of 30 ss_cold draws stopped on the 10 us ramp with "timestep
* too small" on a kit input buffer at about 0.5 V of supply (signoff sim of this testbench at
* ss_cold, 30 samples). The tighter reltol alone moved the failures to 9 other draws, and steps of
* 1/300 of the ramp with it still left 4 of 30. Steps of 1/1000 of the ramp passed all four.
.option reltol=1e-4

* The time step may grow to 1/1000 of the slow ramp, because a run costs by activity and not by
* simulated time. Idle is judged against the supply at each instant: RWEN, PRE_B and SEN low, and
* the replica bitline within 5% of the supply. bad is high until the supply reaches 90% and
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
let early = time le $&t90
let bad = (early + busy + closed + sensed + low) gt 0.5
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
.endc
.end
