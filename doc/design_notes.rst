Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was built.

Simulation cost of a transistor bench
-------------------------------------

The first column testbench run (``signoff sim`` of the column bench at tt, schematic) took
9.5 CPU-minutes for one mismatch sample, which
would have put the 150 column runs of one sign-off at 24 CPU-hours.

- Cause: on this machine the kit's PSP model costs about 10 us per device per Newton
  iteration (a standalone ngspice deck of 500 sg13_lv inverters, not kept in the repository,
  4,496 iterations in 22.4 s of load time),
  not the 1.5 us that the plan assumed. The deck also asked for a 20 ps step, which capped
  the time step at 20 ps through every idle stretch, and the global ``reltol=1e-4`` tripled
  the iteration count again.
- Fix: the transistor benches ask for a 500 ps step and keep ngspice's default ``reltol``
  with gear integration. On the first 60 ns of the same run this cut the iterations from
  10,722 to 3,169. The two short bitcell benches keep ``reltol=1e-4`` in their own decks,
  because they resolve a few mV on slow ramps and cost about a CPU-second each.

NMOS drive against channel length
---------------------------------

A longer access device looked like an obvious slip to plant in the bitcell, but it made the
cell easier to write, not harder.

- Cause: the kit's sg13_lv_nmos gets stronger as it gets longer up to about 0.2 um (reverse
  short-channel effect). In a standalone device sweep (schematic, not kept in the repository), at
  sf_cold a 0.4 um device gives 44.6 uA at l=0.13u and 54.2 uA at
  l=0.2u, and leaks three times more.
- Fix: the read stack and the write access device stay at l=0.13u for leakage, and the planted
  bitcell fault is a pull-up PMOS drawn ten times too wide instead.

Time step collapse during the supply ramp
-----------------------------------------

The first macro run stopped at 11 ns, in the middle of the supply ramp, with "timestep too
small" on an internal node of a kit input buffer.

- Cause: with gear integration and the default ``reltol``, nodes that float while the supply
  is still below threshold can swing faster than the step control can follow. A shunt
  resistance (``rshunt=1e12``) did not help.
- Fix: ``cshunt=1e-16`` puts 0.1 fF on every node, about a tenth of the smallest gate in the
  design, and the supply now ramps over 40 ns instead of 10 ns. A column run at ss_cold that
  still stopped at 14 ns with the first fix alone passes the ramp with both.

Column testbench cost
---------------------

Even with the faster settings, one column run at ss_cold (``signoff sim`` of the column bench, schematic)
took about 6 CPU-minutes, so the 150
runs of the two read-margin rows would have taken most of the CI budget on their own.

- Cause: the testbench wrote all 16 rows one by one through the decoder and 16 wordline
  drivers, 19 operations in all, and the cost of a run grows with the operations and the device
  count, not with the simulated time.
- Fix: the 15 other cells of the column share one row path (row 1), so one real write sets them
  all, and the bench has two wordline drivers instead of 16. A run is now five operations and
  the trip-point ramp. The wires that cross the array are lumped into one capacitance each,
  which removed about 600 nodes from the macro. Their largest RC delay is about 2.5 ps.

Enable register power-up under mismatch
---------------------------------------

The enable register comes up idle from 10 ns, 100 ns and 10 us supply ramps at all five corners
on its nominal devices, because its idle side has the stronger pull-up. With the kit's mismatch
models it does not: in a standalone power-up deck (schematic, not kept in the repository),
50 registers with seed 1 came up idle in only 24 to 50 of 50 draws, worst at
ss_cold. At ff_hot with a 10 ns ramp the transition detector also gave one pulse during the ramp.

- Cause: the skew between the two sides of the latch is a few tens of mV in threshold, which is
  within the mismatch of its small devices while the supply is still below threshold.
- Fix as built: none in the register yet. A stronger skew with small MOS capacitors made every
  cold sample idle, but failed the hot 10 us ramps and stopped the register setting on a 0.3 ns
  pulse, so it was reverted. A register that comes up set starts one read, which ends by itself
  through the replica and the reset path and toggles ACK once, so the macro reaches idle within
  one cycle of the ramp. Every macro and column run starts from a supply ramp, so a register
  that came up set must have cleared itself before the first operation for the run to pass.
  Whether it came up set in a given run is not recorded.
- Fix as built later: a register reset from a power-on cell and from a SEN level (see "Power-on
  signal" below), shown by the powerup row at 40 ns and 10 us ramps with 30 samples at every
  corner. A self-clearing read never happens in the assembled circuit, because SEN and the reset
  chain rise with the supply together (finding R13 of the review).

Macro testbench over its time limit at ss_cold
----------------------------------------------

In the first whole sign-off run both ss_cold macro runs were stopped at the 60-minute limit of
the macro testbench, so ss_cold has no function or access figure yet. The other corners
finished: tt in 22 to 23 minutes, ff_hot in 21, fs_hot in 22 and sf_cold in 24 (wall time of
each single-threaded run, from its run folder's file times), with eight runs sharing the eight
cores.

- Cause: one macro iteration costs about 50 ms (3,400 PSP devices at about 15 us each with
  several runs on the machine), and the first 70 ns of a tt run, the ramp and the first writes,
  took 4,333 iterations in a standalone rerun of the
  tt deck with ngspice statistics on, at about six per accepted time point. The ss_cold runs took more than
  2.5 times as long as sf_cold at the same supply. Where they spend their iterations was not
  recorded.
- Fix: not built yet. The next steps are to profile one ss_cold run (iterations per operation
  and rejected steps), then shorten it as the plan foresees: fewer saved nodes and a cycle time
  of its own. The function and read_access rows stay in signoff/pending until ss_cold has its
  figures.
- Cause found later: the sparse solver's pivot order, chosen at the all-zero starting point, had
  408,476 fill-ins at ss_cold against 13,094 at tt (finding R14 of the review).
- Fix: ``pivtol=1e-25`` in the spice options. The ss_cold macro run then takes 11.7 CPU-minutes
  (``signoff sim`` of the macro bench at ss_cold, pattern 0, schematic).

Time step collapse in rare mismatch draws
-----------------------------------------

In the first whole sign-off run four of 430 short runs stopped with "timestep too small": two
ss_cold and one sf_cold column runs, on a kit input buffer's output while a write started, and
one fs_hot write-margin run, on the wordline node at the moment the cell flipped.

- Cause: a fast regenerative flip kicks a node through its gate capacitance, and Newton did not
  converge at the default ``abstol`` of 1 pA and ``vntol`` of 1 uV before the step shrank to
  nothing. Limiting the integration order to two made it worse (every run failed), and a 1 fF
  shunt on every node also cured it but loads the smallest gates by more than half.
- Fix attempted: ``abstol=1e-10`` and ``vntol=1e-5`` in the spice options. All four failing runs
  pass with it. The worst hold SNM and write margin of each corner moved by less than 1 mV, except at
  fs_hot, where the write-margin run that had failed now gives the worst sample (375.0 mV).
- Still open: with the new tolerances three other column runs (ss_cold samples 24 and 26,
  sf_cold sample 27) stop in the same way, on the address pin's kit buffer while the supply
  ramps. The collapse moves between draws rather than going away. Powering the kit drivers before
  the macro's ramp did not cure it either (tt sample 4 then stopped at 29 ns on the same node),
  so that change was not kept. The next step is to find which device of the input stage the
  Newton iteration fails on. read_margin_low and read_margin_high stay in signoff/pending until
  every run finishes.
- Cause found later: ngspice judges each step's truncation error against ``chgtol``, 10 fC by
  default, which is more charge than almost every node here holds, so it strides through edges.
  In ss_cold sample 26 the last steps were 346, 314 and 370 ps while ACK went from 0.09 to 0.84 V
  in a single step, and the run then collapsed. Raising ``itl4`` to 100 left the run identical
  (same failure time, 7,250 iterations), so the step was cut by the truncation test and not by
  Newton failures, and removing ``pivtol`` changed nothing. Dropping ``abstol`` and ``vntol``
  only moved the failure (it cured sf_cold sample 8 and broke sample 5).
- Fix: ``chgtol=1e-15`` in the column testbench, where the collapses were seen. All 30 runs
  finished at sf_cold with seed 1 and at ss_cold with seed 7 (``signoff sim`` of the column bench,
  schematic). It costs 1.7 times the iterations of a column run. The other testbenches keep the
  default, because it costs 2.3 times the CPU on the energy run and no collapse was seen there.

LE pulse delay that does not track the latch
--------------------------------------------

The first LE pulse came from four long-channel inverters behind SEN. In a standalone deck of the
timing control on the LE wire (schematic, nominal, not kept in the repository) it was 1.20 ns wide
at the far latch at ss_cold and 0.64 ns at tt, against a capture time plus four sigma of 0.52 and
0.15 ns (benches/latch_capture.sp on the kit's mismatch models, 30 samples at ss_cold and 10 at
the other corners, run by hand).

- Cause: the long-channel stages slow by 1.9 times from tt to ss_cold, the latch's capture path
  by 3.3 times.
- Fix: the delay is a copy of the latch's capture path. The pulse is now 0.59, 0.19, 0.13, 0.40
  and 0.37 ns wide at ss_cold, tt, ff_hot, sf_cold and fs_hot, against a capture time plus four
  sigma of 0.52, 0.15, 0.10, 0.36 and 0.32 ns.

SEN to LE over its budget
-------------------------

With the first-cut NAND3 and driver, SEN to LE at the far latch took 0.59 ns at ss_cold in the
same standalone deck, against the plan's 0.4 ns. Doubling the driver alone gave 0.63 ns, because
the NAND3 then set the edge.

- Fix: a wider NAND3 and a 4.8 um by 2.4 um driver give 0.43 ns in that deck and 0.53 ns in the
  column testbench at ss_cold (schematic, nominal devices), still over the budget. The read access
  row has room for it (see the README), so the budget line is listed in signoff/pending.

Power-on signal
---------------

In a standalone deck (10 us and 40 ns ramps, five corners, not kept in the repository), a
long-channel pull-up against a diode stack drew 0.28 to 1.25 uA. A detector that switched its own
pull-down off was bistable and stuck asserted at the cold corners (1.9 uA). A diode-drop detector
alone tripped at 0.2 to 0.4 V at tt, ff_hot and fs_hot, below where its output stage switched,
so POR never rose there on a 10 us ramp.

- Fix: the level detector and a ramp delay must both be met before POR releases. POR stays high
  through a 40 ns ramp at every corner. On a 10 us ramp it holds to 0.65 V at ss_cold but only to
  0.17 V at ff_hot, so at the hot corners a slow ramp is brought idle by a second reset in the
  timing control: while the replica bitline is low, SEN is high, and a SEN level with LE and
  LE_FAR low resets the register without needing an edge. Idle current of the power-on cell is
  0.09 nA at ss_cold, 1.4 nA at tt and 94 nA at ff_hot.

Time-step collapse in the power-up testbench
--------------------------------------------

With steps of 1/100 of the ramp, 9 of 30 ss_cold runs on the 10 us ramp stopped with "timestep too
small" on a kit input buffer at about 0.5 V of supply. ``reltol=1e-4`` moved the failures to 9
other draws, and steps of 1/300 with it still left 4 of 30.

- Fix: steps of 1/1000 of the slow ramp and ``reltol=1e-4`` in the power-up deck. All 300 runs
  gave a figure (``signoff sim signoff/hohvik.toml powerup --samples 30`` at the five corners), at
  about 9.5 CPU-seconds each with every core busy.
- Still open then: in CI runs C and D one run of 300 (ss_cold, 10 us ramp) still stopped, on the
  enable register's output at 6.4 us. A hand rerun of that run with ``chgtol=1e-15`` finished, as
  did all 30 ss_cold draws on the 10 us ramp, at 17 CPU-seconds each. Steps of 1/300 of the ramp
  with ``chgtol=1e-15`` alone left 4 of 30 stopped, on the drivers' outputs and on ATD.
- Fix: ``chgtol=1e-15`` and ``reltol=1e-4`` with steps of at most 1/1000 of the slow ramp. The
  decoder and the 16 wordline drivers (328 of 748 devices) are replaced by their gate load on
  RD_EN and WR_EN, because every input is held low, and the drivers' own supply is up within
  40 ns, so the inputs stay low while the macro ramps. All 300 runs finished (``signoff sim`` of the
  power-up bench, five corners, 30 samples, 24.4 CPU-minutes with other work on the machine), and
  so did the 120 runs of seed 7 at ss_cold and sf_cold. Every run settles within 0.005 ns of the
  supply reaching 90%.

In CI run G (commit c0223af) one of the 300 runs stopped again, at ss_cold with the 10 us ramp
(sample 26), at 6.3 us on WE with a 1e-20 s step, while the supply was near the power-on release.
The run failed the power-up row, and with it the whole sign-off.

- Cause: not found. The latch resize had added LE load in the testbench, and which draw stops
  moves with any change in the circuit.
- Attempts: a 0.1 fC charge tolerance finished sample 26 (hand rerun) but left three other runs
  of 300 stopped (tt sample 18 and two at sf_cold, all on the slow ramp). Steps of at most 1/2000
  of the ramp also finished sample 26.
- Fix: steps of at most 1/3000 of the slow ramp, with the 1 fC tolerance. All 300 runs finished
  and settled within 0.005 ns (``signoff sim`` of the power-up bench, schematic, commit
  c2eee20), at 54.1 CPU-minutes against 33.1 in run G.

Replica fired after the data bitline had discharged
---------------------------------------------------

In the first cut SEN came 2.3 to 2.9 times later than a data bitline reached the sensing trip
point, so the bitline was fully discharged at SEN and the read-margin rows measured the trip point
itself. Its 7 by 7 um MIM capacitor was about 75 of the replica's 100 fF, and that capacitance
moves with the capacitor corner while a data bitline's does not.

- Cause: the replica carried four stacks against about four data bitlines' worth of capacitance.
  The replica path also had two rising edges that only it has (its own dummy wordline driver was
  weaker than a data wordline driver, and SEN's buffer rose through a 1.2 um PMOS). At fs_hot,
  where the PMOS is slow, SEN came 123 mV of bitline later than at sf_cold (column bench,
  schematic, nominal devices, ``signoff sim ... column --samples 0``).
- Fix: the MIM capacitor is gone. The replica bitline's load is now junctions and wire like a data
  bitline's: 4 ON, 4 TMARGIN and 30 OFF stacks in two columns of 19 at bit-cell pitch, with a dummy
  stack at each end. The dummy wordline driver is sized as a data wordline driver (3.2 um PMOS,
  2.0 um NMOS), and SEN rises through a 2.4 um PMOS. The counts were set on the extracted layout,
  because the drawn dummy wordline carries 35 fF (it climbs both stack columns) where the
  schematic estimate had 15 fF.
- Result (column bench, extracted replica, nominal devices): a data bitline is 334 mV below the
  trip point at SEN at ss_cold, 327 mV at sf_cold. Over the 30 samples at sf_cold, 28 runs gave a
  mean of 329 mV with a sigma of 39 mV and a worst of 236 mV (two runs stopped in the supply ramp,
  see the time-step entry).

Read-margin spread larger than planned
--------------------------------------

The plan put the bitline's spread at SEN at 30 to 40 mV of sigma and asked for 250 to 300 mV of
nominal margin. On the replica schematic with 48 stack positions, 30 samples at sf_cold gave a
sigma of 48 mV and a worst of 202 mV for a nominal 302 mV, and with 40 positions a sigma of 54 mV
and a worst of 172 mV for a nominal 260 mV (column bench, schematic).

- Cause: the data read stack (two 0.6 by 0.13 um devices, about 14 mV of threshold sigma each)
  sets about 6% of spread in its current, and at sf_cold the bitline falls about 700 mV by SEN.
- Fix: the nominal margin at the thinnest corner (sf_cold) is set to 150 mV plus about four sigma,
  330 mV, instead of the planned 250 to 300 mV. The other corners come out higher (see the
  README), which costs access time only at corners with room to spare.

TMARGIN cannot move SEN far enough with stacks alone
----------------------------------------------------

The screen needs TMARGIN to move SEN earlier by more than the delay from SEN to the latches' sample
point plus the time a nominal bitline takes to fall 150 mV, about 0.85 ns at ss_cold. With four
TMARGIN stacks beside the four ON stacks, SEN moves from 1.558 ns to 1.330 ns after DWL_EN at
ss_cold, 0.23 ns (replica bench, extracted, ``signoff sim signoff/replica.toml replica``).

- Cause: doubling the stack current halves only the replica bitline's own discharge, which is
  about 0.46 ns of the 1.56 ns. The rest is the dummy wordline (0.52 ns to the stack columns), its
  climb into the columns, the sensing inverter on a slow input and the SEN buffers, and none of
  that depends on the stack count. Even infinitely many TMARGIN stacks would move SEN by less than
  0.46 ns.
- Screen (doc/sweeps.rst, column bench at ss_cold, nominal devices, one cell's read stack
  narrowed by a patch): with TMARGIN low the cell at 60% of its read current still reads right
  with 73 mV of margin at SEN, and reads start to fail at 30%. With TMARGIN high the nominal cell
  passes (229 mV) and the first failure is at 45%. A cell between about 50% and 75% of its read
  current has 0 to 150 mV of margin and passes the screen.
- Fix: not built. TMARGIN would also have to shorten a fixed part of the path, for example by
  tapping the dummy wordline earlier or bypassing a SEN buffer. The screen stays listed in
  signoff/pending.

Latch sample point far after SEN
--------------------------------

At ss_cold the far latch closed 1.06 ns after SEN (SEN to LE 0.45 ns, pulse 0.61 ns, rerun of the
column testbench's deck with extra measures, schematic, nominal devices), so a cell at 30% of its
read current still read right.

- Cause: the output stage loaded the latch node, the keeper inverter was 0.15 um wide, and the
  pulse end went through a 1.2 um PMOS into the LE driver.
- Fix: Q is driven from HOLD_B through two stages, the keeper inverter is 0.6 um by 0.3 um, the
  LE NAND3 and driver are wider, and the pulse end has its own NAND2. Capture plus four sigma is
  0.32 ns at ss_cold (was 0.52 ns, ``signoff sim`` of the latch bench, 30 samples), SEN to LE
  0.375 ns and the pulse 0.394 ns. In 30 samples of the column testbench at ss_cold no read
  latched the old word.

TMARGIN stacks and the fixed part of the replica delay
------------------------------------------------------

Second attempt at the screen. With 15 TMARGIN, 10 OFF and 5 ON stacks in place of 4, 30 and 4,
SEN moves 0.31 ns at ss_cold (1.536 to 1.227 ns after DWL_EN, replica bench, extracted). With the
shorter sample point above, TMARGIN high first fails a cell at 60% of its read current, and the
cell at 75% reads -4 mV at SEN with TMARGIN high and still latches right (screen of the column
testbench at ss_cold, nominal devices, before the last pulse trim).

- Cause: of the 1.54 ns, 0.52 ns is the dummy wordline to its far end, 0.76 ns passes before the
  replica bitline starts to fall, about 0.30 ns is the bitline's own discharge to the trip point,
  and about 0.50 ns is the sensing inverter and SEN buffers. Only the discharge scales with the
  stack count. An idle TMARGIN stack loads the dummy wordline, so each one converted from an OFF
  stack delays SEN by about 12 ps with TMARGIN low.
- Third attempt: 12, 16 and 20 TMARGIN stacks all put SEN with TMARGIN high at 1.23 to 1.27 ns,
  the floor set by the fixed part.
- Analysis: a nominal bitline falls 150 mV in about 0.21 ns, and the sample point is 0.77 ns after
  SEN, so the 75% cell needs about 0.1 ns more shift or 0.1 ns less grace. Only a TMARGIN path
  around a fixed part (the dummy wordline or the sensing inverter) can give that, and it changes
  the replica's layout. It was not tried, and the screen stays listed in signoff/pending.

Time step collapse in the macro testbench
-----------------------------------------

With the default charge tolerance, 3 of the 10 macro runs in CI runs C and D stopped with
"timestep too small": ss_cold pattern 0 at 92.04 ns on TMARGIN, and sf_cold patterns 0 and 1 on
xdrive_a0 at 191 ns. The ss_cold failure falls where the first write's ACK rises.

- Cause: as in the column testbench, the 10 fC floor on each step's charge error lets the step
  stride through self-timed edges.
- Fix: ``chgtol=1e-15`` in the macro deck. All three runs finished with 0 bit errors, with read
  access of 5.242, 3.773 and 3.773 ns (``signoff sim`` of the macro bench and reruns of its deck,
  schematic, extracted replica, before the latch and replica changes above). A macro run takes about
  46,000 Newton iterations instead of 24,500, 1,100 to 1,400 CPU-seconds with other work on the
  machine. At tt the read access moved from 1.9459 to 1.9287 ns (-0.9%).

Column testbench time grid
--------------------------

The 100 ps grid covered 4 to 8.8 ns of each measured read and cost about 280 points a read at
ss_cold, because every breakpoint restarts the integration at first order.

- Fix: the grid runs from 1 ns into the read to about 1.5 ns past the latest SEN edge seen.
  Against a 1 fC tolerance with a 50 ps maximum step (reruns of the deck, nominal devices), the
  low margin moved by +0.26% at tt and -0.02% at ss_cold, the high margin by -0.27% and under
  0.01%, and the trip point by +0.22% and under 0.01%.
- Still open: with seed 7, sf_cold sample 70007 stops at 39.83 ns on A0 in the supply ramp with
  the 1 fC tolerance. ``reltol=1e-4`` got that sample past the ramp in a 60 ns rerun and was not
  tried on the other samples.
- Cost: a column run still takes 10,300 to 10,900 Newton iterations (40 to 54 CPU-seconds), 80% of
  its points in its six operations, against the 20 CPU-seconds budgeted.

Trip point through a kit device
-------------------------------

A core NMOS pass device in place of the ideal switch read the trip point 25 mV low at tt (649.7
against 676.8 mV extrapolated from ideal-switch ramps of 40 and 80 ns, hand reruns of the column
deck, nominal, schematic). On the falling ramp alone, even the ideal switch read 366.4 mV at
ss_cold sample 1, against 389.6 mV on a 160 ns ramp.

- Cause: the precharge device stays on while idle and is saturated near the trip point. A pass
  device with its gate at VDD saturates too, so the bitline snaps through the trip point, and the
  weak sensing inverter lags any edge.
- Fix: a 3.3 V kit NMOS with its gate driven to 3.3 V stays linear and follows the ramp (367.4 and
  477.4 mV against 366.4 and 479.3 mV for the switch). The testbench takes the mean of the falling
  and the rising crossing, within 8 mV of the 160 ns value. The first cut read the trip point on
  the falling ramp only, about 45 mV low at ss_cold, so its high margins were about 45 mV high.
- At ff_hot a 1 um device could not pull the bitline through the trip point against the
  precharge, and the run gave no trip point. The device is now 3 um wide. Its drain adds about
  2 fF to the bitline and lowers the low margin from 564 to 536 mV at tt (column bench, nominal,
  schematic), on the safe side.

Bitline read at the SEN edge
----------------------------

Without the 100 ps breakpoints the low bitline at SEN read 86.8 mV instead of 36.9 mV (column deck
at tt, nominal, schematic), far more than the 1 mV allowed, so the time grid stays.

Write enable released before ACK
--------------------------------

At 0.9 V the cycle was 14 ns with WE high for 10.5 ns, while ACK came 13.06 ns after a start at
ss_cold (macro testbench, pattern 0, schematic), so WE fell before the write had ended.

- Fix: ACK is now checked, and the cycle is 1 ns plus 1.25 times the worst start to ACK, rounded up
  to the next ns: 18, 8 and 6 ns at 0.9, 1.2 and 1.32 V.

First write lost at power-up
----------------------------

In 4 of 30 column runs at ss_cold (seed 7) the power-on signal released at up to 62.4 ns, after
the first write had started at 60 ns, and the write was lost. The latch row caught it.

- Fix: the first operation of every testbench starts at 80 ns, 35 ns after the supply ramp ends.
  The datasheet must give this wait.

Write margin of the QB side
---------------------------

At sf_cold the worst of 50 samples was 208.75 mV on WBL and 184.31 mV on WBLB (sample 22), so the
first cut, which swept only WBL, read the margin 24 mV high.

- Fix: both sides are swept in turn and the worse is kept, and a flip before the sweep is rejected.

Latch enable load in the column testbench
-----------------------------------------

Fifteen whole latches on LE raised a column run from 20.2 to 30.0 CPU-seconds. Seven LE-side
devices per absent column, with their held nodes tied to VDD, moved LE at the far column by under
1 ps (column bench at tt, schematic) and cost 26.9 instead of 37.4 CPU-seconds.

Power-up testbench loads from the first-cut figures
---------------------------------------------------

The power-up testbench loaded each wordline and the LE, PRE_B and WEN wires with the first cut's
1.0 to 2.0 fF per absent gate, not the 1.7 fF per um of gate that the column assembly uses
(finding R23). PRE_B had 45.87 fF instead of 68.27 fF.

- Fix: the loads follow the per-um figure. All 300 runs (``signoff sim`` of the power-up bench,
  five corners, 30 samples, both ramps) still settle within 0.005 ns. One run at ss_cold on the
  10 us ramp still stops with "timestep too small", sample 11 instead of sample 16, so the
  time-step collapse of that deck does not depend on these loads.

Whole sign-off over its CPU budget
----------------------------------

CI run E (commit 207bd95) cost 358.2 CPU-minutes of user time against the 200 budgeted, with
every run finishing. The eleven macro runs took about two thirds of it and the 150 column runs
most of the rest.

- Cause: a macro run is about 46,000 Newton iterations with the 1 fC charge tolerance, and each
  iteration loads 13,702 equations, with 86% of the analysis time in the device load (ngspice
  statistics of the first 144 ns of the tt deck, 25.5 ms of load an iteration alone on the
  machine). The cost follows the 32 operations of the bench, about 125 accepted points an
  operation at tt, with 4.7 iterations a point and a fifth of the points rejected. A column run at
  sf_cold is about 11,300 iterations at 5.3 ms, with about 270 accepted points in each of its six
  operations.
- First attempt: ``pivtol=1e-25``, the macro cycle from the measured ACK and lumped wire loads
  (finding R26) brought the estimate to 271 to 293 CPU-minutes before the smaller benches.
- Second attempt: the column testbench's time grid around the SEN edge only, seven LE-side
  devices per absent column in place of whole latches, and a power-up deck without the decoder
  and wordline drivers (entries above). Run E then needed the 1 fC tolerance for every run to
  finish, which costs 1.7 to 1.9 times the iterations, and ended at 358 CPU-minutes.
- Third attempt: looser solver settings, each rerun by hand from a ``signoff sim`` run folder
  and compared with a tight run (charge tolerance 0.1 fC, and a 50 ps maximum step in the column
  deck), with every core busy:

  .. list-table::
     :header-rows: 1

     * - Run
       - Setting
       - Figure
       - Against tight
       - CPU-seconds
     * - column, sf_cold sample 30
       - 1 fC (as built)
       - low margin 169.05 mV
       - +0.15%
       - 58.1
     * - column, sf_cold sample 30
       - 3 fC
       - 167.56 mV
       - -0.73%
       - 48.9
     * - column, sf_cold sample 30
       - 10 fC (default)
       - 174.63 mV
       - +3.5%
       - 43.0
     * - column, sf_cold sample 30
       - tight
       - 168.80 mV
       -
       - 132.3
     * - macro, ss_cold pattern 0
       - 1 fC (as built)
       - read access 5.3085 ns
       - +0.76%
       - 1,458.6
     * - macro, ss_cold pattern 0
       - 3 fC
       - 5.3822 ns
       - +2.2%
       - 1,028.3
     * - macro, ss_cold pattern 0
       - 10 fC (default), ``itl4=100``
       - 5.5435 ns
       - +5.2%
       - 830.4
     * - macro, ss_cold pattern 0
       - tight
       - 5.2686 ns
       - -
       - 2,549.2
     * - macro, tt pattern 0
       - 1 fC (as built)
       - read access 1.9598 ns
       - not run
       - 1,409.0
     * - macro, tt pattern 0
       - 10 fC (default), ``itl4=100``
       - 1.9641 ns
       - +0.2% against 1 fC
       - 767.7

  With the default tolerance and ``itl4=100``, ss_cold and sf_cold pattern 0, which stopped at
  the default tolerance in CI runs C and D, finished with 0 bit errors on today's circuits, so
  the default tolerance fails on accuracy, not on finishing.
- Result: the 1 fC tolerance is the loosest one that keeps every figure within 1% of the tight
  run, and the next step up saves under a third of a run. Eleven macro runs at about 1,150
  CPU-seconds each alone (46,000 iterations at 25 ms) already take 211 CPU-minutes, so the
  budget cannot close with this simulator, these models and a 32-operation bench at each locked
  corner. ci_cost stays in signoff/pending with CI's own figure.

Power-on release level
----------------------

On a 10 us supply ramp the first power-on cell released POR at 0.17 V at ff_hot, 0.24 V at
fs_hot and 0.36 V at tt, below where the control logic switches cleanly. At those corners the
enable register came up idle only through the SEN-level reset in the timing control. The same
cell held POR to 0.65 V at ss_cold.

- Cause: below about 0.4 V every device of the one-diode-drop detector is in subthreshold, so
  its output was set by the ratio of the diode's current to the leak device's off current, not by
  a threshold. That ratio moves by decades between the cold and the hot corners. The ramp delay
  beside it only holds POR on a fast ramp.
- Fix: POR is released by a comparator between an sg13_hv_nmos with the full supply as gate
  drive and an sg13_lv_nmos with half of it, taken from a divider of two equal lv NMOS diodes
  and copied to the sense node by a PMOS mirror. The hv device is used only for its threshold.
  At 100 nA per square the hv NMOS needs 0.372 to 0.382 V more gate drive than the lv one at all
  five corners (standalone deck, nominal devices, not kept in the repository), so the comparator trips
  where the supply is near twice that difference, and at any lower supply the lv side wins by a
  margin that grows exponentially. The hv device's W/L is 3.3 times the lv side's, which centres
  the release near 0.7 V. The ramp delay is gone.
- The divider is supplied from its own inverter only while POR is asserted. At the release its
  tap is grounded and the mirror is switched off, so the cell draws only leakage once the supply
  is up, and the release snaps through positive feedback. On the 10 us ramp the cell draws up to
  0.7 uA at tt and 4.1 uA at ff_hot before the release (standalone deck, nominal devices).
- Two small parts hold POR asserted at low supply on a ramp. A PMOS gate capacitance couples the
  sense node to the supply, which the cold corners need while they ramp through 0.5 V (without it
  ss_cold released at 0.62 V), and the first inverter has a low trip point.
- The comparator is hysteretic, so a falling supply does not assert POR again at the release
  level. An lv NMOS at zero gate drive on the sense node leaks past the hv NMOS below about 0.3 V,
  and on a supply falling in 1 ms POR is asserted again at 0.25 V at tt, 0.35 V at ff_hot and
  0.34 V at fs_hot, but not at the cold corners. The first cell was asserted again at 0.11,
  0.16 and 0.18 V on the same fall, and not at the cold corners either (standalone deck, nominal
  devices).

The powerup deck now prints ``por_release_v``, the supply at which POR last falls through half
the supply. The table gives the figures of ``signoff sim signoff/hohvik.toml powerup --corner C
--samples 30 -j 2`` at each corner (schematic, 30 mismatch samples, both ramps). The 40 ns ramp
ends at 40 ns, and a negative time means POR was released while the supply was still rising.
Every one of the 300 runs gave ``settle_ns`` of 0.005 ns or less.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release on the 10 us ramp
     - Release after the 40 ns ramp
     - idle_na, 10 us ramp
   * - tt
     - 0.668 to 0.743 V
     - -10.3 to -9.4 ns
     - 5.41 to 5.87 nA
   * - ss_cold
     - 0.687 to 0.749 V
     - 2.7 to 4.4 ns
     - 0.24 nA
   * - ff_hot
     - 0.622 to 0.702 V
     - -16.1 to -14.7 ns
     - 976 to 1125 nA
   * - sf_cold
     - 0.685 to 0.754 V
     - -0.1 to 1.2 ns
     - 0.66 to 0.68 nA
   * - fs_hot
     - 0.612 to 0.690 V
     - -5.8 to -4.3 ns
     - 164 to 209 nA

``idle_na`` is the whole control path's current. On mismatch sample 1 it fell from 1091 to
1059 nA at ff_hot (10 us ramp) and from 20.6 to 6.7 nA at tt (40 ns ramp) with the new cell, by
hand reruns of the same run folders with each cell. The cell alone draws 0.26 to 0.36 nA at tt
and 55 to 78 nA at ff_hot once the supply is up (standalone deck, 30 seeds of its own).

A powerup run takes 2,794 Newton iterations at tt on the 10 us ramp, against 2,469 with the first
cell. The five ``signoff sim`` calls above took 37 CPU-minutes for the 300 runs (about 7.4
CPU-seconds a run) with every core of the machine busy.

Read start lost under mismatch
------------------------------

In a 300-sample column run at ss_cold (``signoff sim`` of the column bench, schematic with the
extracted replica, before the fix) 8 draws (samples 67, 96, 209, 231, 268, 280, 296 and 300)
never started a read. Their writes worked, SEN never rose in the measured low read, and Q kept
its power-up level, so the run counted a latch error and gave no low margin. The 30 draws of CI
had none of them.

- Cause: a read started by RE is a three-high NAND of RE, the delayed and inverted RE and the
  inverted WE. Its output was below 0.2 V for only about 0.2 ns in these draws, so the start
  device charged the pulse stretcher's node (hold) to 0.72 to 0.83 V before the long discharge
  device took it back, and the inverter after it pulled hold_n only to 0.24 to 0.30 V. ATD then
  rose to 0.37 to 0.56 V and did not set the enable register (hand reruns of samples 67 and 280
  with the internal nodes saved, nominal transient settings).
- Fix: the NAND's NMOS are 0.9 um instead of 0.45 um and the RE delay chain is 0.45 um long
  instead of 0.3 um, so the edge stays below 0.2 V for 0.6 ns in sample 280. The inverter on hold
  has a 0.9 um NMOS instead of 0.3 um, so hold_n falls fully from a partly charged hold. The wider
  NAND alone made samples 67, 96, 209 and 231 read, and the wider inverter alone made seven of the
  eight read but not sample 280. With all three changes the eight draws read right, with low
  margins of 248.0 to 398.9 mV and no latch error (hand reruns of their run folders, drivers
  powered first as below, the earlier power-on cell). The transition pulse grew
  from 1.17 to 1.49 ns at ss_cold and from 0.65 to 0.87 ns at ff_hot (address bench, nominal),
  which delays the wordline by the same amount.
- Not covered: reads started by an address change use the same kind of three-high gate and a
  shorter delay chain, and no testbench starts them under mismatch. The write start, a two-high
  NAND, worked in all 300 draws.
- Rerun: in a new 300-draw run at ss_cold on the fixed circuits, every draw that finished
  started and latched its three reads, with a worst low margin of 248 mV (sample 231), and two
  draws stopped in the supply ramp (see the next section, doc/sweeps.rst).

Column runs stopping late in the supply ramp
--------------------------------------------

In the same 300-sample run three draws (samples 82, 187 and 226) stopped with "timestep too
small" at 40.8 to 41.8 ns, on an input driver's inner node (xdrive_a0.net1) or on A1, while the
macro and the kit drivers ramped together from 5 to 45 ns.

- Cause: the trouble is in the kit drivers while their own supply ramps at -40 C with the
  input held low. A 1 fC tolerance did not cure it.
- Fix: the drivers' supply ramps from 5 to 25 ns, so the drivers are settled while the macro
  finishes its ramp, as in the power-up testbench. All three draws then finished (hand reruns),
  and sample 1 gave the same figures within 0.4 mV.

A further 300-sample run at ss_cold, with the drivers powered first and the resized latch,
stopped in sample 5 with "timestep too small" at 43.8 ns (time step 6e-22 s) on WE, the output of
its kit driver, while the macro's supply was at 0.87 V.

- Cause: not found. The collapse comes in the last few ns of the macro's ramp with every input
  held low, and which draw it hits moves with any change in the circuit (sample 5 had finished
  with another copy of the capture path in the timing control).
- Attempts on sample 5 (hand reruns of its deck): a 1e-16 charge tolerance finished it but cost
  1.7 times the CPU time of sample 1 (112 against 65 s), reltol=1e-4 finished it at 2.4 times,
  and a 1e-15 shunt capacitance finished it but moved sample 1's low margin by 6.7%.
- Fix: a grid of breakpoints every 100 ps from 26 to 46 ns, where the macro's ramp ends, as the
  reads already have. Sample 5 then finishes (low margin 328.5 mV, against 328.6 mV with the
  1e-16 tolerance), and sample 1 gives the same margins to 0.01 mV at about 15% more CPU time.

Sense latch capture in both directions
--------------------------------------

Each column's sense latch copies SO_B into HOLD through a transmission gate while LE is high,
and a clocked keeper holds HOLD once LE falls. The two directions of a capture are not alike.
When HOLD falls, the gate's NMOS pulls it down as soon as LE rises. When HOLD rises, the NMOS
passes only VDD minus a threshold, so HOLD reaches the trip point of its inverter only through
the gate's PMOS, which waits for the latch's own LE_B to fall. The LE pulse from the timing
control is about 0.4 ns wide at the far latch at ss_cold, and the latch must flip within it in
both directions.

Testbench
~~~~~~~~~

benches/latch_capture.sp drives the far latch of the LE wire with three pulses. The bitline is
high for the first, low for the second and high again for the third, so HOLD_B rises on the
second pulse and falls on the third. The deck prints both capture times from LE at the far
latch to HOLD_B at half the supply, and the worse of the two:

=================== ==================================
Figure              Meaning
=================== ==================================
``capture_rise_ps`` HOLD falls, HOLD_B rises
``capture_fall_ps`` HOLD rises, HOLD_B falls
``capture_ps``      the worse of the two
``wire_ps``         LE from the near to the far latch
=================== ==================================

Before the change the deck timed only HOLD_B rising, and the pulse width was set from it.

Slow capture of a rising HOLD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both directions timed, HOLD_B falling was the slower one at every corner, and at ss_cold
its mean plus four sigma was 446 ps, 52 ps more than the pulse (``signoff sim`` of the latch
bench, 30 samples, schematic, run ``lc_before``).

- Cause: LE_B fell 164 ps after LE at the far latch (rerun of the bench deck, ss_cold, nominal
  devices), and until then HOLD rose only through the NMOS, to about 0.2 V. The HOLD inverter's
  PMOS was twice its NMOS, so its trip point sat above half the supply, and HOLD_B fell a further
  110 ps after HOLD had passed 0.6 V.
- Fix: the HOLD inverter's trip point is moved below half the supply, LE_B is pulled down
  harder, and the gate's PMOS is wider. The NMOS devices on LE, LE_B and HOLD are 0.2 um long,
  because in this kit an NMOS of 0.2 um drives more than one of 0.13 um of the same width (see "NMOS drive against channel length"), and the longer gate also matches
  better. The keeper's state devices are 0.25 um long instead of 0.5 um, and the output stage's
  PMOS is halved, to take load off HOLD_B. The LE_B inverter's PMOS is at minimum width,
  because a late LE_B rise at the end of the pulse only keeps the gate's PMOS passing the word
  already captured.

================ ================ ================
Device           Before (um)      After (um)
================ ================ ================
XPE              0.3 / 0.13       0.15 / 0.13
XNE              0.3 / 0.13       0.3 / 0.2
XNT              0.6 / 0.13       0.45 / 0.2
XPT              0.6 / 0.13       0.9 / 0.13
XPI              0.6 / 0.13       0.45 / 0.13
XNI              0.3 / 0.13       0.45 / 0.2
XPF1, XNF1       0.15 / 0.5       0.15 / 0.25
XPQ              0.3 / 0.13       0.15 / 0.13
================ ================ ================

The gate area on LE grows by 8% a latch (0.176 to 0.189 um2), and the absent latches of the
column testbench and the LE load of the power-up testbench follow it. The idle current of one
latch at tt is 248 and 263 pA for the two stored states after the change and 243 and 263 pA
before (standalone DC deck, nominal devices, schematic, not kept in the repository).

Capture times
~~~~~~~~~~~~~

``signoff sim`` of the latch bench, 30 samples at each corner, schematic, with the old sizes
and with the new ones. Each entry is the mean, sigma and worst in ps.

========= ================= ================= ================= =================
Corner    Rise, before      Fall, before      Rise, after       Fall, after
========= ================= ================= ================= =================
ss_cold   275.0, 11.2, 301  375.3, 17.7, 412  268.9, 8.5, 287   292.2, 9.9, 316
sf_cold   189.4, 7.2, 206   265.1, 12.3, 289  184.4, 5.4, 197   205.2, 6.8, 220
fs_hot    156.6, 5.2, 170   204.4, 7.9, 219   165.7, 4.3, 177   169.5, 5.2, 180
tt        80.3, 1.9, 86     111.1, 3.4, 116   86.9, 1.6, 92     94.7, 2.6, 99
ff_hot    51.6, 1.1, 55     74.2, 2.1, 77     62.5, 1.1, 66     66.5, 1.6, 70
========= ================= ================= ================= =================

The worse direction's mean plus four sigma at ss_cold fell from 446 to 332 ps, which leaves
62 ps of the 0.394 ns pulse given above. HOLD_B rising got 5 to 6 ps faster at
the cold corners and 7 to 11 ps slower at tt, fs_hot and ff_hot, where the pulse is wider than
the capture by more.

Column testbench
~~~~~~~~~~~~~~~~

With the new sizes, 30 samples of the column testbench at ss_cold latched every word, with a
low read margin of 256 to 402 mV and a high one of 499 to 529 mV (``signoff sim`` of the column
bench, schematic, extracted replica). At sf_cold the 30 samples also latched every word, with
a low read margin of 169 to 359 mV and a high one of 457 to 485 mV. At tt (nominal devices) the
low and high margins are 525.5 and 580.0 mV, and the energy run at tt gives 1.758 pJ an access
with no data, wordline, ACK or bit errors (``signoff sim`` of the energy bench, schematic).

The column's own LE pulse and capture times at the far latch, from LE at half the supply to
HOLD_B at half the supply, were read from reruns of the column deck with extra measures
(schematic, extracted replica, sample 1 at the cold corners and nominal devices at the others):

========= ========== ============== ==============
Corner    Pulse (ps) HOLD_B falling HOLD_B rising
========= ========== ============== ==============
ss_cold   416        275 (372)      228 (227)
sf_cold   312        201            162
fs_hot    243        165            147
tt        129        92             78
ff_hot    188        126            110
========= ========== ============== ==============

Figures in parentheses are with the old sizes. The column's LE edge is faster than the
testbench's at the cold corners, so its capture times there are shorter. At ff_hot they are
about twice the testbench's, probably because the 15 discharging cells pull the high bitline
down at 125 C and SO_B does not reach the supply, which the testbench with its ideal bitline
does not show.

Four reads that never started
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In a 300-sample column run at ss_cold, samples 67, 96, 209 and 231 left Q high after the read
of a stored 0, with a high read margin of 498 to 512 mV. We reran them by hand from a copy of
a run folder of the column testbench, with ``.option seed`` set to the sample number, which is
the mapping that ``signoff sim`` uses. The draws fail in the same way before and after the latch
change, and on the tree before the new power-on cell, so the latch is not their cause.

- Cause: in these draws no read starts. RWEN rises for the three writes and never for the
  three reads, and the SEN edges that the testbench measures as reads are those of the next
  writes (156.5 ns instead of 138.3 ns for the read of a stored 0). Q powered up high in these
  draws, so only the read of a stored 0 counts as an error. On the rising RE edge of
  the first read, ATD peaks at 0.69 V and stays above half the supply for 0.57 ns in sample 67,
  against 0.95 V and 0.91 ns in sample 1, and the enable register's idle node falls only to
  0.58 V, so the register does not set (reruns of the column deck with extra measures,
  schematic, extracted replica, old latch sizes).
- Status: fixed later in the transition detector (see "Read start lost under mismatch"). The runt ATD pulse is in the read-enable edge path of the transition
  detector and the enable register. With the new latch, samples 96 and 209 still start no read.
  Sample 67 starts none either and now powers Q up low, so two reads count as errors. Sample 231
  starts the read of the stored 0 and latches it (Q at 4 nV), but not the last read, so it still
  gives ``latch_errors = 1``.

Still open
~~~~~~~~~~

- The pulse width was left as it is. The copy of the capture path in the timing control
  (``tc_capture``) still has the old sizes of XNT, XPT, XPI and XNI, so it no longer copies the
  latch device for device.
- The latch testbench drives LE from a kit inv_4 behind an inv_1 and the bitline at full
  levels, so its edge at the far latch is slower than the timing control's at the cold corners,
  and it does not show the drooping high bitline at ff_hot.

Copy of the capture path after the latch resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We gave the timing control's copy of the capture path (``tc_capture``) the new sizes of XNT,
XPT, XPI and XNI, with the HOLD inverter doubled as before. The LE pulse at the far latch then
grew from 416 to 477 ps at ss_cold (rerun of the column deck with a measure of LE at the far
latch, sample 1, schematic, extracted replica), although every draw of 30 at ss_cold still
latched right, with a low read margin of 254.9 mV at worst (``signoff sim`` of the column
bench).

- Cause: the copy times HOLD falling, the faster direction, and the new devices on that path
  are weaker (the gate's NMOS is 0.45 um by 0.2 um against 0.6 um by 0.13 um, and the HOLD
  inverter's PMOS is smaller), so the copy slowed while the latch's slower direction got faster.
- Status: the copy keeps the old sizes, so the pulse stays at 416 ps against a capture plus four
  sigma of 332 ps. A copy that times HOLD rising through the same gate as the latch is needed
  to bring the pulse down to the capture time, and is not built.

Sequencer one ACK behind after reset
------------------------------------

The first cut of the March C- sequencer took ACK's reference level in its ARM state straight
from the second synchroniser stage. Both stages reset to 0, so for two clock edges after reset
that stage still held 0 whatever ACK was. With ACK at 1 after power-up and BIST_EN raised within
a cycle of the reset release, or with ACK toggling during reset, the sequencer took a stale level
and counted an old toggle as the first operation's ACK.

- Cause: the reference was taken before the synchroniser had settled.
- Effect: the bist bench on the model (``signoff sim signoff/hohvik.toml bist``) gave 3 failures.
  With an 8 ns clock and an 8 ns access, every read was compared before its own Q arrived, and
  a missing ACK was reported at address 1 instead of 0.
- Fix: ARM waits until both synchroniser stages agree before it takes the level. The same bench
  then gives no failure. ACK must not toggle after the clock edge that takes BIST_EN's rise, so
  BIST_EN is raised once the supply is up (doc/bist.rst).

Route violations beside the power ring
--------------------------------------

With the sequencer's pins on every edge, the detailed router of the stock flow left two Metal3
spacing violations between ``clk`` and ``VDD`` at the west edge of the die from its 3rd
iteration to its 19th, and cleared them only in its 20th and last (``flow/run_flow.sh``).

- Cause: the clock pin was placed against the power ring on Metal3.
- Fix: pins go on the top and bottom edges only (``PLACE_PINS_ARGS`` in flow/config.mk). The
  router then has no violation after its 3rd iteration, and the flow takes 75 s instead of
  153 s on 2 cores.

A block slip that the model follows
-----------------------------------

The planted circuit fault was first aimed at model_agreement. A transition detector device ten
times too long moves the model and the transistors together, because the model takes its
stages from the same faulty blocks: with the read-edge chain's second PMOS at 4.5 um instead of
0.45 um, the model's access at ss_cold rose from 5.239 to 8.329 ns and the column's to 8.330 ns,
an error of 0.016% (``signoff sim`` of the model bench on a patched copy, schematic). The fault
is therefore aimed at the project row model_access, the specification's 8 ns access limit held
by the model at ss_cold. A first try with the chain's first NMOS ten times too long reached only
6.56 ns.

Transition pulse from a decoder copy
------------------------------------

The transition pulse ended when the stretcher node (hold) had decayed through an always-on
0.15 um by 2.4 um NMOS to the low trip point of the inverter after it. A read started by an
address change gave 1.490 ns at ss_cold and 0.871 ns at ff_hot, against a decoder delay of
0.572 and 0.133 ns from the address pin, so the pulse covered the decoder by 2.61 and 6.53 times
(``signoff sim`` of the address testbench at commit e0b01e1, schematic, nominal devices). A read
started by RE gave 1.85 ns at ss_cold (hand rerun of the same deck with a measure on the RE
edge). The stretcher slows by 1.7 times from ff_hot to ss_cold and the decoder by 4.3 times, so
the stretcher's relative margin is largest at ff_hot, not at ss_cold.

- Cause: the width was the start plus a long decay. The start itself (the change pulse of a
  bit, about 0.55 ns at ss_cold, or the read-edge pulse, about 0.75 ns) already covers most of
  the decoder, and the decay added 0.9 to 1.3 ns on top.
- Attempt: a half-size copy of the decoder's select path after hold_n, with the output gate a
  NAND2 of hold_n and the copy, and the decay device shortened to 0.6 um. The shorter device
  held a change start to 0.76 V on hold, and ATD rose only to 0.44 V, a runt (hand rerun of the
  address deck, ss_cold, nominal). With the decay device at 1.2 um the address-started pulse
  grew to 1.69 ns, because the copy came after the decay instead of in place of it.
- Attempt: static NAND3 and NOR2 gates in place of the wired start devices, with the NOR2 sized
  as a predecoder. The 0.48 ns change pulse lifted the NAND3 output only to 0.73 V (0.6 um
  PMOS) or 0.57 V (1.2 um PMOS, larger load), and no address start was detected at ss_cold,
  while the read-edge start gave 1.08 ns. The wired start devices with their small node are
  kept.
- Fix: the start side is unchanged (start devices, the 2.4 um device that keeps hold low, the
  0.9 um hold inverter). A quarter-size copy of the decoder's select path (predecode NOR2, row
  NAND2 and inverter, with a quarter of their loads) starts when hold_n falls, and once it has
  settled, a 0.15 um by 0.3 um NMOS discharges hold. That device is weaker than one start PMOS,
  so an active start keeps hold up, and the pulse ends a short decay after the later of the
  copy and the last start. The copy settles 0.27 ns after ATD rises at ss_cold, so there the
  starts set the width.

``signoff sim`` of the address testbench at commit d26d4a9, schematic, nominal devices:

========= ========== =========== ===== ================
Corner    Pulse (ns) Decode (ns) Cover A to enable (ns)
========= ========== =========== ===== ================
ss_cold   0.892      0.572       1.56  1.734
sf_cold   0.614      0.417       1.47  1.222
fs_hot    0.632      0.352       1.80  1.206
tt        0.338      0.183       1.85  0.624
ff_hot    0.275      0.133       2.06  0.490
========= ========== =========== ===== ================

The read-started pulse at ss_cold is 0.968 ns (model testbench's detector deck, ``signoff sim``
of the model bench at ss_cold on commit 36afcd0, schematic). The address skew that a read
absorbs, the pulse width at ff_hot, falls from 0.87 to 0.28 ns. The model's read access at
ss_cold fell from 5.239 to 4.384 ns, the column testbench's is 4.362 ns, and the model error is
0.50% at ss_cold and 1.64% at tt (same run).

With mismatch, 30 draws of the column testbench at ss_cold latched every word, with a low read
margin of 293.5 to 419.3 mV and a high one of 503.7 to 523.4 mV (``signoff sim`` of the column
bench at ss_cold, 30 samples, default seed, schematic, extracted replica, on a copy of the
tree at commit 36afcd0 whose deck also printed the recovery and latch slack figures below).
At ff_hot the 30 draws also latched every word, with a low read margin of 494.9 to 611.5 mV and
a high one of 501.1 to 522.3 mV (the same command at ff_hot).
The macro testbench at ss_cold, pattern 0, read every word with 0 bit errors, a read access of
4.538 ns and a start to ACK of 10.359 ns, and at ff_hot, pattern 1, with 0 bit errors, 1.232 ns
and 2.891 ns (``signoff sim`` of the macro bench with ``--at vdd`` set to the corner's supply,
commit 36afcd0, schematic, extracted replica). CI run G had 5.483 and 11.356 ns at ss_cold and
1.840 and 3.577 ns at ff_hot.

- Not covered: reads started by an address change are still not simulated under mismatch.

Recovery and ACK path in fewer stages
-------------------------------------

Every switching node of an operation costs time points in every macro run, and the recovery
and ACK path had eight of its own between the register's fall and ACK: the quiet NOR3, four
long-channel inverters, the idle NAND2 and inverter, and the flip-flop's clock inverter. In the
column deck (hand reruns, schematic, extracted replica, nominal devices) ACK toggled 1.08 ns
(ff_hot) to 3.08 ns (ss_cold) after the replica bitline had reached 95% of VDD.

- Attempt: two long-channel inverters instead of four. The smallest gap fell to 0.74 ns at
  ff_hot (0.90 at tt, 1.73 at fs_hot, 1.78 at sf_cold, 2.44 at ss_cold).
- Attempt: no inverters, and the quiet gate's series PMOS 1.2 um by 0.5 um. The gap was 0.83 ns
  at ff_hot, but the larger gates on SEN, RWEN and DWL_FAR delayed SEN and moved the low read
  margin at ff_hot from 540.0 to 571.9 mV, so it was dropped.
- Fix: the quiet gate's series PMOS are 0.3 um by 0.5 um, the gate area of the first cut, and
  set the delay themselves. The idle NAND2 became an inverter, and the flip-flop takes its
  output as the inverted clock. The path now has three nodes before the flip-flop instead of
  eight.

With mismatch the gap at ss_cold was 2.861 to 3.159 ns (sigma 0.074 ns) over the 30 draws of the
column run of the previous section, and 0.983 to 1.024 ns (sigma 0.010 ns) at ff_hot. The macro runs of the previous section
counted no ACK error, so ACK toggled exactly once in each operation, before the next start.

Replica bitline at 95% of VDD to ACK, smallest of the six operations of a column run, in ns
(hand reruns of the column deck, schematic, extracted replica, nominal devices):

========= ====== =================================
Corner    Before After (commit d26d4a9 circuits)
========= ====== =================================
ss_cold   3.08   2.99
sf_cold   2.32   2.25
fs_hot    2.36   2.26
tt        1.25   1.18
ff_hot    1.08   1.00
========= ====== =================================

One macro run at tt, pattern 0, before and after the changes of this section and the previous
one (``signoff sim signoff/hohvik.toml macro --corner tt --at pattern=0 --at vdd=1.2 -j 1`` on
copies of the tree at commits e0b01e1 and d26d4a9 with ``.option acct`` and ``rusage all``
added to the deck, schematic, replica from its extracted layout, one after the other with other
runs on the machine):

====================== ========= =========
Figure                 Before    After
====================== ========= =========
Newton iterations      48,394    43,517
Accepted time points   9,199     8,330
Rejected time points   3,832     3,303
Elapsed (s)            1,216.8   1,164.4
Read access (ns)       2.0965    1.5487
Start to ACK (ns)      4.252     3.637
====================== ========= =========

Each process ran alone on its thread, so its elapsed time stands for its CPU time. Iterations
fell by 10.1% and accepted points by 9.4%, about 27 points an operation, while the cost of a
point stayed at 3.7 iterations. The two runs do not separate the detector's share from the
recovery path's, and the time fell by only 4.3%, since the load on the machine differed.

With the new circuits every one of 120 power-up runs settled with settle_ns of 0.005 ns
(``signoff sim`` of the powerup bench at ss_cold and ff_hot, 30 samples at the 40 ns and the
10 us ramp, commit 36afcd0, schematic).

Planted detector fault after the pulse change
---------------------------------------------

With the new pulse the planted slip of the read-edge chain's second PMOS (4.5 um instead of
0.45 um) gave a model access of 7.375 ns at ss_cold, under the 8 ns limit, because the decay
that followed the long start is gone (``signoff sim`` of the model bench on a patched copy,
schematic). The fault is now both devices of that stage at 4.5 um, a misplaced decimal point
on one line pair, which gives 8.812 ns in the model and 8.796 ns in the column (0.18% apart),
so model_access fails as it should.

Wordline path and LE pulse not changed
--------------------------------------

Neither the path from the end of the pulse to the wordline nor the LE pulse was changed. The
pulse end to RWL at 50% is 0.973 ns at ss_cold (model testbench, ``signoff sim`` of the model
bench at commit 36afcd0, schematic), against a target of about 0.7 ns.

- The column deck carries only the wire on RD_EN, not the gates of the 14 absent wordline
  drivers, so a resized enable driver would be judged on a lighter load there than in the macro.
- LE is still as wide as the copy of the faster capture direction (HOLD_B rising) allows, 416
  ps at the far latch at ss_cold against a capture plus four sigma of 332 ps. A copy that times
  HOLD_B falling needs the latch's enable complement and a transmission gate switched by SEN
  instead of one held open, and it drives the LE NAND's wide end PMOS, whose load the latch's
  own HOLD_B does not see.

The far latch's slack (LE_FAR falling at 50% against HOLD_B falling at 50%, on the read that
flips HOLD_B down) was 135.6 ps mean with a sigma of 18.5 ps at ss_cold (0.136 sigma/mean) and
28.3 ps with a sigma of 3.2 ps at ff_hot (0.114), from the two 30-draw column runs above. Both
hold four sigma, and the spare at ss_cold is what a copy of the slower direction would remove.
The latch capture testbench and the runs at fs_hot were not repeated.

Column testbench from an operating point
----------------------------------------

The column testbench cost about 88 CPU-seconds a run in CI run G, 219 of its 569.5 CPU-minutes,
for six operations, a supply ramp with a breakpoint grid over its end, and an 80 ns transient
sweep for the trip point. The trip point from that sweep also read up to 14 mV high, because the
sensing inverter lags a ramp unevenly.

- Fix: the run starts from an operating point with both supplies up. The 15 cells of row 1, the
  measured cell, the latch, the enable register and the ACK flip-flop's master get their
  starting state from ``.ic`` (and the same ``.nodeset`` for the DC sweep), so no bistable node
  can be left at its metastable point. The run is five operations: a write of 1 to row 0 and its
  read on RE (low margin), a write of 0 to row 0, a read of row 1 on RE, and a read of row 0
  started by A0 with RE still high (high margin against the 15 discharging cells). Each measured
  read follows a real write of the cell it reads, and reads started by an address change are now
  judged in every mismatch draw. The starting word and the word after each read are checked.
- The trip point comes from a DC sweep of the forcing source through the kit's 3.3 V NMOS in the
  same run, 10 mV steps to find the crossing and 0.5 mV steps over 24 mV around it.
- The supply ramp and its grid are gone, so the power-up testbench now counts a released POR
  among its idle conditions. The draws that stopped late in the ramp (Column runs stopping late
  in the supply ramp) have no ramp left to stop in. The 300-draw runs have not been repeated on
  the new deck. The grid around each measured SEN edge stays.
- The deck prints ``low_margin_excess_mv`` (the low margin less 150 mV) and ``latch_slack_ps``,
  the worse of the two measured reads of the far latch's LE falling at half the supply less
  HOLD_B's crossing of half the supply, positive when HOLD_B switched first. The low read times
  HOLD_B rising and the high read HOLD_B falling.

Against the old deck, nominal devices, schematic with the extracted replica (``signoff sim
signoff/hohvik.toml column --corner ss_cold,sf_cold --samples 0``, old deck at commit e0b01e1,
new deck at commit cdfa2af):

========= ============== ============== ============== ============ ===========
Corner    Deck           Trip point     Low margin     High margin  Latch errors
========= ============== ============== ============== ============ ===========
ss_cold   old            433.31 mV      358.32 mV      513.95 mV    0
ss_cold   new            419.47 mV      344.70 mV      527.87 mV    0
sf_cold   old            475.81 mV      282.01 mV      471.16 mV    0
sf_cold   new            473.08 mV      279.71 mV      473.91 mV    0
========= ============== ============== ============== ============ ===========

The bitline at SEN moved by under 0.5 mV, and the margins moved by the trip point's shift, which
matches the DC figures of the design review (419.5 and 473.1 mV). At tt the trip point is
683.38 mV and the low margin 527.65 mV. The model testbench reads the new deck's waveforms, with
reads started by A0 counted as reads: at tt its access error is 2.987% (``signoff sim
signoff/hohvik.toml model --corner tt``, commit 0110719), with a transistor access of
2.0206 ns from the column's two reads that move Q, against 0.77% in CI run G. At ss_cold it is
0.591% (model 5.239 ns, transistors 5.2082 ns, same command with ``--corner ss_cold``).

With mismatch at ss_cold (``signoff sim signoff/hohvik.toml column --corner ss_cold --samples
30``, CI's seed and ``--seed 11``, commit cdfa2af, schematic with the extracted replica) every
draw finished and latched every word:

========== =========== =========== ============== ============= ============== ==============
Seed       Low margin  High margin Excess, sigma  Latch slack   Slack, sigma   Latch errors
           (worst)     (worst)     over mean      (worst)       over mean
========== =========== =========== ============== ============= ============== ==============
CI's       241.57 mV   512.11 mV   0.181          93.44 ps      0.159          0
11         261.07 mV   518.08 mV   0.174          104.82 ps     0.155          0
========== =========== =========== ============== ============= ============== ==============

The low margin's mean is 335.97 and 329.61 mV with a sigma of 33.6 and 31.3 mV, and the slack's
mean 141.1 and 138.9 ps with a sigma of 22.4 and 21.5 ps. The slack's spread is about twice the
far latch's capture spread (9.9 ps in the latch capture bench), because the LE pulse's own
spread is in it.

Write testbench stopping as the cell flips
------------------------------------------

With seed 11 the write testbench stopped in sample 110018 at ff_hot with "timestep too small"
on WWL at 502.5 ns of the WBLB sweep, as the cell flipped. With KLU in place of Sparse 1.3 that
draw finished, but sample 29 of CI's seed at sf_cold then stopped the same way at 666.4 ns
(``signoff sim signoff/hohvik.toml write --samples 50``, five corners, schematic).

- Cause: Newton does not converge at the flip under ``reltol=1e-4``. The sweep is slow, so the
  step is at or near its 1 ns maximum when the cell starts to regenerate. That step fails, and so
  does every retry at an eighth of the step, down to 1.25e-21 s, at the same time point and on
  the same node. With ``itl4=100`` the run stopped at the same point with the same step, so the
  iteration is caught in a cycle rather than short of iterations. Both draws finish with the
  default ``reltol``, so the cycle is smaller than its tolerance of about 0.9 mV at 0.9 V and
  larger than the 90 uV of ``reltol=1e-4``. Which device's derivatives drive the cycle on WWL
  was not found. Hand reruns of the two draws (WBLB
  sweep alone):

  ====================================== ================= =================
  Setting                                ff_hot 110018     sf_cold 29
  ====================================== ================= =================
  reltol 1e-4, Sparse (as built before)  stopped           238.03 mV
  reltol 1e-4, KLU                       401.89 mV         stopped
  reltol 1e-4, KLU, 0.1 ns steps (fine)  401.09 mV         237.46 mV
  default reltol, KLU                    401.04 mV         238.15 mV
  default reltol, Sparse                 401.04 mV         238.15 mV
  reltol 1e-4, KLU, 0.5 ns steps         401.97 mV         237.80 mV
  reltol 1e-4, KLU, trapezoidal          401.50 mV         237.57 mV
  reltol 1e-4, KLU, ``trtol=1``          stopped           237.62 mV
  reltol 1e-4, KLU, ``vntol=1e-3``       401.89 mV         stopped
  ====================================== ================= =================

  ``itl4=100``, the default ``pivtol`` and ``gmin=1e-15`` left ff_hot 110018 stopped with
  Sparse. A smaller step or another integration method only moves the draw that stops, because
  it changes the step that enters the flip.
- Fix: the write deck keeps the default ``reltol`` and uses KLU. All 250 runs of CI's seed at
  the five corners and all 50 of seed 11 at ff_hot finished (``signoff sim signoff/hohvik.toml
  write --samples 50``, and ``--corner ff_hot --seed 11``, schematic). Against hand reruns of
  the same draws with ``reltol=1e-4`` and 0.1 ns steps, the largest change of a flip voltage was
  +0.31% at ff_hot (seed 11) and +0.74% at sf_cold (CI's seed), and the worst of 50 moved from
  375.24 to 375.43 mV and from 184.05 to 184.90 mV. The worst sample at sf_cold is 184.90 mV
  (sample 22, WBLB), against 184.31 mV in CI run G. The extractor's rules are unchanged.

Latch slack off a coarse step
-----------------------------

The first cut of the new column deck kept the old grid of a breakpoint every 100 ps in the
measured reads. Against hand reruns at a 0.1 fC charge tolerance and 20 ps steps (nominal
devices, schematic with the extracted replica), every margin held within 0.3%, but the latch
slack at sf_cold read 114.09 ps against 110.28 ps (+3.5%). A 50 ps maximum step at the 1 fC
tolerance did not help (114.48 ps), so the error comes from where the steps fall on the far
latch's edges and not from the step size alone.

- Fix: breakpoints every 50 ps over the same window. The slack then reads 110.07 ps at sf_cold
  (-0.2%) and 135.91 against 136.85 ps at ss_cold (-0.7%), and the low margin 280.13 against
  279.89 mV and 343.27 against 343.96 mV. A run costs about 15% more at ss_cold and 29% more at
  sf_cold (48.1 and 46.7 CPU-seconds alone on a core, against 41.9 and 36.2).

Per-point levers in the column testbench
----------------------------------------

Each lever was tried by hand on the nominal ss_cold run of the new deck with the 100 ps grid,
against the run at a 0.1 fC tolerance and 20 ps steps (low margin 343.96 mV, latch slack
136.85 ps). CPU-seconds are for one run alone on a core.

=========================== ========== ========== ========== ============ =========== =====
Setting                     Iterations Accepted   Rejected   Low margin   Slack       CPU s
=========================== ========== ========== ========== ============ =========== =====
as built (1 fC, 100 ps)     9,909      1,694      508        +0.22%       +0.55%      41.9
charge tolerance 3 fC       7,908      1,271      281        +0.42%       +1.10%      30.0
``reltol=2e-3``             8,017      1,327      309        +0.62%       +0.78%      30.4
``trtol=10``                8,854      1,473      373        +0.24%       +0.55%      35.2
no grid                     9,291      1,354      579        +0.18%       +1.90%      40.3
50 ps grid                  10,778     2,078      475        -0.20%       -0.69%      48.1
50 ps grid, ``trtol=10``    9,807      1,874      361        -0.25%       -1.04%      42.1
Sparse 1.3 in place of KLU  47,787     1,693      508        no figure    +0.59%      175.9
=========================== ========== ========== ========== ============ =========== =====

The high margin moved by under 0.05% in every case. No per-point setting holds the latch slack
within 1% at both corners except the finer grid, so the deck keeps the 1 fC tolerance and the
default ``reltol`` and ``trtol``. With Sparse the DC sweeps ran 39,700 iterations and gave no
trip point (the sweeps returned no points), so the deck needs KLU. The DC sweeps take about
1,860 iterations (7 s) of a run with KLU, and the first point of each sweep needs gmin
stepping. Leaving out the ``.nodeset`` lines changed no figure and did not shorten them.

Power-on release counted as idle
--------------------------------

The column testbench no longer ramps its supply, so no testbench with mismatch checked that POR
releases before the first operation. The power-up testbench now counts POR above half the
supply as not idle, so a draw whose POR never releases gives no settling time and its run
fails. In a hand rerun at ss_cold with POR tied to the supply the settling measure failed and
the run gave no figure.

- Effect: on the 40 ns ramp POR releases after the supply has reached 90%, so the settling time
  is now the release time. At ss_cold it is 6.67 to 8.34 ns over 30 samples (sample 16 the
  latest), against 0.005 ns before, and under the 30 ns limit. On the 10 us ramp POR releases at
  0.69 to 0.75 V, before 90% of the supply, and every run settles within 0.005 ns (``signoff sim
  signoff/hohvik.toml powerup --corner ss_cold --samples 30``, both ramps, schematic with the
  extracted replica, commit a8caea1). The other corners were not rerun.
- The step limit of 1/3000 of the slow ramp stays.

KLU in every transient testbench
--------------------------------

Every deck without .noise now uses KLU. Each changed testbench was run once both ways (hand
reruns of a ``signoff sim`` run folder, schematic, nominal devices unless a sample is named):

========================= ======================================= ============================ ===========
Testbench                 Run                                     Figures, KLU against Sparse  CPU s
========================= ======================================= ============================ ===========
energy                    tt                                      1.76565 pJ, access 2.0633    296 / 342
                                                                  ns, ACK 4.2946 ns, all equal
power-up                  ss_cold, 40 ns ramp                     settling 7.550 / 7.517 ns,   3.3 / 3.5
                                                                  idle 0.903 / 0.900 nA
write (reltol 1e-4)       ff_hot, seed 11, 50 samples             49 of 50 finished with       not timed
                                                                  Sparse, worst 375.73 mV
                                                                  both, largest change 0.35%
hold SNM                  tt                                      470.61 mV both               under 1
standby (model testbench) tt                                      0.0694 uA both               not timed
address skew              ff_hot (crossings configuration)        0 bit errors, access 2.0807  88 / 96
                                                                  ns, ACK 3.8184 ns, all equal
========================= ======================================= ============================ ===========

The write deck also went to the default ``reltol`` (section above). Sample 110001 at ff_hot
gives 413.15 mV against 414.17 mV with the old settings (-0.25%), in 0.5 CPU-seconds either way.
The macro deck was changed by KLU alone, as measured at four corners in the kit notes, and was
not rerun. The column deck cannot run its DC sweeps with Sparse (section above).

Trip-point sweep that did not start
-----------------------------------

In the first 30-sample run of the new column deck at sf_cold (``signoff sim
signoff/hohvik.toml column --corner sf_cold --samples 30``, commit fe2a612, schematic with the
extracted replica), sample 19 gave no margins. Its transient ran and latched every word, but
the DC sweep's first point, with the forcing source at 0 V, did not converge: dynamic and true
gmin stepping, source stepping and the transient operating point all failed, and the trip point
was never measured. Every run of that deck also warned of a singular matrix at the register's
XN2 in the first point of each sweep.

- Cause: at 0 V the forcing device pulls the bitline to ground against the precharge, which is
  far from the idle state that the nodesets describe, and the sensing inverter, its buffer and
  the latch all start from there.
- Fix: the coarse sweep runs from VDD down to 0 V, so its first point is the idle column with
  the forcing device carrying no current. Sample 19 then gives a trip point of 471.04 mV and a
  low margin of 291.30 mV with no latch error (hand rerun), with no gmin stepping and no warning.
  The nominal sf_cold run gives the same trip point to the printed digit (473.085 mV).

Margin and latch slack in sigma
-------------------------------

The two project rows on the column runs hold the sigma of the low margin's excess over 150 mV,
and the sigma of the far latch's slack, to a quarter of their means. Runs of 30 samples with CI's
seed (``signoff sim signoff/hohvik.toml column --corner C --samples 30``, schematic with the
extracted replica; ss_cold and fs_hot at commit cdfa2af with the 100 ps grid, sf_cold and ff_hot
at commit 95dc02e):

========= ============ ================ =============== ============== ============== =======
Corner    Low margin   Excess, sigma    Excess, sigma   Latch slack    Slack, sigma   Latch
          (worst)      and mean         over mean       (worst)        over mean      errors
========= ============ ================ =============== ============== ============== =======
ss_cold   241.57 mV    33.6 / 186.0 mV  0.181           93.44 ps       0.159          0
ff_hot    489.87 mV    25.3 / 398.0 mV  0.063           14.81 ps       0.177          0
sf_cold   168.33 mV    44.2 / 126.9 mV  0.348 (missed)  77.33 ps       0.148          0
fs_hot    322.59 mV    19.9 / 226.7 mV  0.088           52.63 ps       0.156          0
========= ============ ================ =============== ============== ============== =======

Every draw finished at every corner run. The low-margin row misses at sf_cold, where the excess
is 2.9 sigma, as the design review found for the signed-off replica, and it stays missed until
the replica is redesigned. The slack is thinnest at ff_hot (mean 25.6 ps, sigma 4.5 ps), so a
pulse there covers the far latch by 5.6 sigma. The tt corner was run on nominal devices only
(low margin 528.35 mV, slack 38.95 ps).

Replica delay made mostly of its own discharge
----------------------------------------------

The replica was rebuilt so that its delay follows its bitline's discharge (R30, R31). The read
stacks' access gates moved off the dummy row onto a stack wordline with a driver of its own,
the dummy row kept its full length and load for DWL_FAR, and the sensing stage and SEN buffer
were made faster. The counts were then set on the column testbench with the replica extracted
from its layout (``signoff sim signoff/hohvik.toml column --samples 0``, nominal devices).

- First cut: a two-stage stack wordline driver at the far end of the dummy row, fed by DWL_EN on
  85 um of Metal3, with 3 ON and 15 TMARGIN stacks and four 20 um load devices. The extraction
  put 39 fF of wire on the replica bitline and 28.5 fF on the stack wordline, where the
  schematic has none, and the 2.4 um PMOS took the stack wordline up 0.54 ns after DWL_EN at
  ss_cold, later than the data wordline (0.41 ns). The data bitline was fully discharged at SEN
  at every corner (deck reruns with extra measures, commit b43a4f3).
- Fix: the driver's first stage sits at the DWL_EN pin and drives the Metal3 wire on its falling
  edge, and the second stage is two 3.2 um PMOS inverters beside the stacks. The stack wordline
  now rises 0.34 ns after DWL_EN at ss_cold, 0.15 ns before the data wordline.
- With one load device the replica fired early at sf_cold (194 mV low margin against 268 mV at
  ss_cold, old column testbench, commit 687289c plus reruns of its deck). Each 20 um device
  delays SEN by about 0.12 ns at ss_cold.
- Spread: with two load devices, 30 samples at sf_cold gave a mean of 267.3 mV and a sigma of
  43.0 mV (worst 200.8 mV, old column testbench, seed of the configuration, commit 687289c), so
  2.7 sigma above 150 mV, no better than before. The margin's sigma at sf_cold stays near 6% of
  the data bitline's fall at SEN, because it comes from the data cell's read current, so only a
  later SEN at sf_cold gives more sigma.
- Ratio between corners: at equal SEN time at ss_cold, the sensing inverter at four times the
  data copy and at twice the copy gave 282 and 293 mV at sf_cold (deck reruns), so the twice
  copy with a 7.2 um SEN pull-up was kept. With the new column testbench (trip point from a DC
  sweep, commit da6e51d) two load devices gave 336.4, 293.2, 248.6, 305.2 and 263.3 mV at tt,
  ss_cold, sf_cold, ff_hot and fs_hot, and three gave 447.8, 369.8, 347.6, 410.7 and 339.1 mV
  (commit 5891640). Three were kept, because two would leave sf_cold under four sigma and near
  the 150 mV limit in a 30-sample draw.
- Cost: the later SEN at ss_cold costs read access (see the README for the macro run).

TMARGIN with the stack wordline
-------------------------------

Because the replica delay is now mostly the discharge, a few TMARGIN stacks move SEN far
enough, and too many fail a nominal array. With 15 TMARGIN stacks beside 3 ON stacks SEN moved
0.73 ns at ss_cold and a nominal cell latched the wrong word (schematic, deck rerun). Deck
reruns at ss_cold with three load devices and the measured cell's read stack narrowed as by the
read_stack_75 patch (extracted replica, nominal devices, TMARGIN high):

=================  =======================  ======================
TMARGIN stacks     Nominal cell at SEN      75% cell at SEN
=================  =======================  ======================
2                  124.4 mV, latched right  -40.8 mV, latched right
3                  29.4 mV, latched right   -115.1 mV, latched wrong
=================  =======================  ======================

The 75% cell latched right at -40.8 mV, so the word is decided well after SEN. Three TMARGIN
stacks are built (commit 01e4a99, where the third was converted from an OFF stack).

The screen at commit 01e4a99 (reruns of the column testbench's deck from ``signoff sim
signoff/hohvik.toml column --corner ss_cold,tt --samples 0``, extracted replica, nominal
devices, the measured cell's read stack narrowed to the width of each read_stack patch). Each
entry is the low margin at SEN and whether the read latched right:

=========  =====================  =====================  =====================  =====================
Read       ss_cold, TMARGIN low   ss_cold, TMARGIN high  tt, TMARGIN low        tt, TMARGIN high
=========  =====================  =====================  =====================  =====================
100%       372.3 mV, right        33.2 mV, right         453.6 mV, right        53.6 mV, right
85%                               -54.5 mV, right                               -34.9 mV, right
75%        222.7 mV, right        -112.3 mV, wrong       254.5 mV, right        -94.5 mV, right
65%                                                      163.7 mV, right        -152.5 mV, wrong
60%        91.9 mV, right         -194.8 mV, wrong       118.1 mV, right        -181.5 mV, wrong
45%        -40.4 mV, wrong                               -14.1 mV, right
30%        -110.3 mV, wrong                              -99.9 mV, wrong
=========  =====================  =====================  =====================  =====================

- With TMARGIN low the margin passes 150 mV between 60% and 75% of the read current at both
  corners, and reads first fail at 45% (ss_cold) and 30% (tt). A cell latches right with the
  bitline up to about 100 mV above the trip point at SEN, so the word is decided after SEN.
- With TMARGIN high a nominal cell passes at both corners, and every cell at 75% (ss_cold) or
  65% (tt) of its read current or less fails. The 150 mV edge with TMARGIN low lies between 60%
  and 75% at ss_cold and between 60% and 65% at tt, so every cell under 150 mV fails the
  screen at both corners. The 65% deck has the width of sweeps/patches/read_stack_65.patch, added for this table.
- TMARGIN high moves SEN 0.48 ns at ss_cold and 0.11 ns at tt (replica bench, extracted).
- A trim of the LE pulse width in the timing control would move the decision point after SEN.
  The pulse was not changed; the screen was rerun on the merged circuits (below).

Read margins of the rebuilt replica
-----------------------------------

``signoff sim signoff/hohvik.toml column --samples 30`` at commit 01e4a99 (the configuration's
seed, schematic netlists with the extracted replica), 30 samples at each corner. Every read
latched right, and the low margin's excess over 150 mV has a sigma of at most a quarter of its
mean at every corner, so the low margin is more than four sigma above 150 mV:

=========  ===================  ===========  ===========  ==========================  ===================
Corner     Low margin, mean     Sigma        Worst        Sigma/mean of excess        High margin, worst
=========  ===================  ===========  ===========  ==========================  ===================
tt         456.7 mV             23.8 mV      399.5 mV     0.078                       562.9 mV
ss_cold    372.5 mV             21.2 mV      316.2 mV     0.095                       518.5 mV
ff_hot     418.3 mV             24.3 mV      382.3 mV     0.091                       486.3 mV
sf_cold    354.2 mV             33.1 mV      276.3 mV     0.162                       463.9 mV
fs_hot     344.6 mV             20.0 mV      296.2 mV     0.103                       454.2 mV
=========  ===================  ===========  ===========  ==========================  ===================

The far latch's slack has a sigma/mean of 0.144 to 0.182 in the same runs (worst 12.9 ps at
ff_hot). With TMARGIN high a nominal column writes and reads right at ss_cold and tt
(``--at tmargin=1 --samples 0``, latch_errors 0). The macro testbench at ss_cold
(``signoff sim signoff/hohvik.toml macro --corner ss_cold --at pattern=0``, commit 5891640,
which differs from 01e4a99 only in one TMARGIN stack drawn in place of an OFF stack) gave no
bit error, a read access of 5.468 ns and start to ACK of 11.914 ns.

Column testbench: an operating point that failed for one draw
-------------------------------------------------------------

- Failure: with seed 11 at sf_cold (``signoff sim signoff/hohvik.toml column --corner sf_cold
  --samples 30 --seed 11``, commit 9ded17c), sample 110007 stopped in the first point of the
  trip-point sweep. Newton's first step met a singular matrix at the PSP gate node of the enable
  register's busy-side pull-down, then gmin stepping, source stepping and the transient operating
  point all failed ("Transient op failed, timestep too small"), so the run gave no figure.
- Cause: the nodesets on the 16 cells, the sense latch and the register. Rerun by hand from the
  run folder, the same draw's operating point converged in 4 s with all nodesets removed, and
  also with only the cells' or only the sense latch's removed; removing the register's alone
  did not help, and neither did gmin 1e-15, more gmin and source steps, or the linear solver's
  pivot tolerance at its default. The nodesets served no measurement: the sensing inverter's
  output depends on the bitline alone, and the transient starts from its own initial
  conditions.
- Fix: the column testbench has no nodesets. With seed 11 at sf_cold all 30 draws finished
  (sample 110007: low margin 386.9 mV, as in a hand rerun that had converged through the
  transient operating point), and the worst low margin moved from 292.3 mV (29 draws) to
  292.1 mV.

TMARGIN screen on the merged circuits
-------------------------------------

The screen of ``make sweeps`` (``python3 -m hohvik.sweeps --only screen``, commit 9f626f1:
the replica, the transition pulse, the recovery path and the column testbench as built, the
column testbench's deck with the measured cell's read stack narrowed to the width of each
read_stack patch, extracted replica, nominal devices). Each entry is the low margin at SEN and
whether the read latched right:

=========  =====================  =====================  =====================  =====================
Read       ss_cold, TMARGIN low   ss_cold, TMARGIN high  tt, TMARGIN low        tt, TMARGIN high
=========  =====================  =====================  =====================  =====================
100%       372.4 mV, right        32.9 mV, right         458.5 mV, right        59.3 mV, right
85%        296.2 mV, right        -54.6 mV, right        345.8 mV, right        -29.5 mV, right
75%        222.6 mV, right        -112.2 mV, wrong       260.5 mV, right        -89.4 mV, right
65%        137.8 mV, right        -168.0 mV, wrong       169.0 mV, right        -148.7 mV, wrong
60%        91.7 mV, right         -194.9 mV, wrong       123.3 mV, right        -177.7 mV, wrong
45%        -40.4 mV, wrong        -267.9 mV, wrong       -10.2 mV, right        -256.7 mV, wrong
30%        -110.4 mV, wrong       -304.5 mV, wrong       -96.7 mV, wrong        -305.1 mV, wrong
25%        -51.6 mV, wrong        -272.1 mV, wrong       -70.6 mV, wrong        -289.3 mV, wrong
=========  =====================  =====================  =====================  =====================

- With TMARGIN low the low margin passes 150 mV between 65% and 75% of the read stack's width
  at ss_cold and between 60% and 65% at tt; reads first latch wrong at 45% (ss_cold) and 30%
  (tt).
- With TMARGIN high a nominal cell latches right at both corners, and every cell at 75% or less
  (ss_cold) and 65% or less (tt) latches wrong. Every cell whose margin with TMARGIN low is under
  150 mV therefore fails the screen at both corners. Cells from about 65% to 75% at ss_cold and
  from 62% to 65% at tt fail it too although their margin is over 150 mV.
- The decision point: the word is decided after SEN. With TMARGIN high a bitline 54.6 mV above
  the trip point at SEN still latched right at ss_cold and one 112.2 mV above latched wrong; at
  tt 89.4 mV latched right and 148.7 mV wrong. The shift that TMARGIN makes is bounded on both
  sides by these pairs, not by LE's closing edge.
- The 25% patch is the kit's minimum width (0.15 um) and discharged faster than the 30% patch
  (0.18 um) at both corners, so at the minimum width the width fraction overstates the loss of
  read current; its rows are kept as run.
- These are the figures of the circuits in this tree; the screen at commit 01e4a99 above
  differs from them by at most 6.0 mV and in no read's outcome.
- Failure, second: the 300-draw column run at sf_cold (``make sweeps``, commit 9f626f1) lost
  three draws of 300 (samples 72, 215 and 234), and the one at ss_cold one (sample 108). In
  three the first point of the 10 mV sweep and in one the first point of the 0.5 mV sweep,
  12 mV from the trip point, failed Newton, gmin stepping and source stepping, and then
  ngspice's transient operating point, which by default takes steps of 100 ns over 10 us,
  stopped with "timestep too small". A fourth sf_cold draw (193) converged by source stepping
  and gave every figure, but ``hohvik.sweeps`` counted it as failed on the warning that gmin
  stepping had failed. Newton's first
  step meets near-singular rows at -40 C, where every device starts far below threshold.
- Attempts, each rerun by hand from the run folders: a 1e12 ohm shunt on every node
  (``rshunt``) finished all four, but in a trip-point-only copy of the deck it failed two
  draws (47 and 112) that finished without it; one 0.5 mV sweep from VDD, with no second
  operating point near the trip point, still failed sample 215's first point and cost 20 s
  more a run; a transient operating point alone (``optran 0 0 0 10p 20n 0``) finished all four
  but costs 20 s in every draw.
- Fix: ``optran 1 1 1 10p 50n 0`` before the sweeps. Newton, gmin and source stepping run first
  as before, and only when all three fail does the transient operating point run, with steps of
  10 ps over 50 ns, which settles the idle column as the transient does. In the trip-point-only
  copy it finished all six draws above with the trip points of the runs that had converged
  (for example 476.97 mV in sample 72 with and without the shunt). Over draws 1 to 300 at
  sf_cold the same copy found the trip point in all 300, 3 of them through the fallback, and
  sample 108 of the 300-draw run at ss_cold, which had stopped the same way, also finished
  through it. Draws that converge without it are unchanged. The whole deck with the fallback,
  rerun by hand for the four draws that had stopped and for sample 193 (sf_cold 72, 193, 215
  and 234, ss_cold 108), finished all five with every read latched right: low margins 357.6, 360.7, 331.0, 369.4 and
  382.6 mV, far latch slack 82.3 to 129.9 ps. ``hohvik.sweeps`` now counts a run as stopped on an ngspice error line or a
  failed measure, not on the warning that a stepping method failed, since ngspice then goes on
  to the next.
- The 300-draw column run at sf_cold, rerun whole with the testbench of CI run I (``python3 -m
  hohvik.sweeps --only column_300_sf_cold``, commit 907a2f4), finished all 300 draws, 3 of them
  through the fallback: worst low margin 241.3 mV (sample 192), mean 346.2 mV, sigma 37.2 mV,
  sigma/mean of the excess 0.19, every word latched right, thinnest far latch slack 52.8 ps.
- The 300-draw column run at ss_cold, rerun whole with the same testbench (``python3 -m
  hohvik.sweeps --only column_300_ss_cold --report build/sweeps_column_ss_cold.rst``, commit
  08c5ebf, summary in doc/sweeps_column_ss_cold.rst), finished all 300 draws, 5 of them
  (samples 86, 108, 112, 274 and 292) through the fallback: worst low margin 286.1 mV
  (sample 192), mean 366.7 mV, sigma 24.9 mV, sigma/mean of the excess 0.115, every word
  latched right, far latch slack mean 114.5 ps, sigma 18.1 ps, thinnest 56.9 ps.

Bit cell at the replica's row pitch
-----------------------------------

The bit cell was to be drawn at the 4.8 by 3.0 um pitch that the replica's read stacks and the
assemblies' wire estimates assumed. No arrangement found passed DRC at 3.0 um.

- Cause: the read port sits between the two storage halves, and its internal node X runs from
  its NMOS to its PMOS. To keep Q and QB off X, Q crosses under the NMOS and QB over the PMOS,
  each in a band of its own. The five Metal2 tracks of the column leave only two gaps wide
  enough (0.7 um) for the landings up to the Metal3 wordlines, and the ntap needs a 1 um
  buried layer.
- Fix: the cell is 4.0 um tall, and the shared bit-cell height in layout/drawing.py is 4.0 um,
  so the replica's read stacks are redrawn at that row pitch. The cell and its 2 by 2 tile pass
  DRC and LVS (``signoff run signoff/bitcell.toml``).

Read margin with drawn bitlines
-------------------------------

With the drawn bit cell in the macro configuration and the bitline estimates removed, the low
read margin fell from 351.8 to 223.2 mV at sf_cold and from 372.4 to 266.6 mV at ss_cold
(``signoff sim signoff/hohvik.toml column --corner C --samples 0``, nominal devices, against
the same runs at commit 6e60f66 with the schematic cell). At sf_cold a sigma of about 31 mV
would have left the excess over 150 mV at 2.4 sigma.

- Cause: each drawn cell carries 1.01 fF of wire on RBL against the estimate's 0.51 fF, so the
  16 cells carry 16.2 fF against 8.16 fF, and the read wordline 22.5 fF against 13.06 fF. The
  replica's bitline did not grow with it, so SEN came at the same time on a bitline that had
  moved less.
- Attempts: four, five and six off devices of 20 um on the replica's bitline in place of three
  (``LOAD_DEVICES`` in the layout script and ``XCAP`` lines in the schematic, LVS-matched) gave
  306.5, 374.4 and 419.4 mV at sf_cold (column testbench, nominal, bit cell drawn).
- Fix: five devices. With the precharge and the write driver drawn as well the margin is
  360.3 mV at sf_cold, 375.9 mV at ss_cold and 434.6 mV at tt (nominal), and with the drawn
  sense latch 370.7 mV at ss_cold and 424.0 mV at tt. The load is junction, as before, so the
  ratio to a data bitline still holds when the capacitor corner moves against the transistors.

Drawn sense latch slower than its schematic
-------------------------------------------

The first drawing of the sense latch (4.8 by 21.5 um, four logic rows) captured in 514.2 ps at
ss_cold against 296.3 ps for its schematic (latch testbench, ``signoff run
signoff/sense_latch.toml``), past the 416 ps LE pulse of the schematic macro.

- Cause: wire on the latch's own nodes. Removing one net's capacitance at a time from the
  extracted ss_cold deck brought the fall capture from 523 ps to 283 ps for HOLD, HOLD_B and
  LE_B together, 369 ps for LE_B alone, 393 ps for LE and 428 ps for HOLD. HOLD_B carried
  2.87 fF, LE_B 2.60 fF and HOLD 1.86 fF, with 0.62 fF between HOLD_B and LE_B.
- Second drawing (4.8 by 16.15 um, three rows): the hold inverter, both keeper stacks and the
  transmission gate on one shared-diffusion chain in each of the NMOS and PMOS rows, LE's
  complement beside the gates it drives, and HOLD, HOLD_B and LE_B on Metal1 and poly only.
  HOLD_B fell to 2.12 fF, LE_B to 1.07 fF and HOLD to 1.46 fF, and the capture to 403.4 ps at
  ss_cold, 1.35 times the schematic at every corner. That still misses the block's 375 ps row,
  which stays pending. The rest of HOLD_B's wire is a 2.6 um Metal2 drop to the output
  stage's gate and the poly across the row's 1.7 um gap between NMOS and PMOS; moving the drop
  1.5 um shorter gained about 1 ps.
- Fix in the macro: the copy of the capture path that ends the LE pulse in the timing control
  carries the drawn latch's extracted wire on the same nodes (1.60 fF on SO_B, 1.46 fF on HOLD,
  2.12 fF on its output), as estimates, since the timing control is not drawn. The far latch's
  slack is then 35.3 ps at tt, 131.1 ps at ss_cold and 24.0 ps at ff_hot (column testbench,
  nominal), against 33.4 and 116.3 ps at tt and ss_cold in the same runs with the schematic
  latch and the copy without wire.

Write testbench on the drawn cell
---------------------------------

CI run J (commit 9336d91), the first whole run on the drawn blocks, lost one write draw of 250:
at ff_hot, 0.9 V, sample 1 the sweep stopped at 516.5 ns with "timestep too small" (1.25e-21 s)
and "trouble with node wwl". With seed 11 sample 110040 at ss_cold stopped the same way.

- Cause: the drawn cell couples Q and QB onto the wordlines and bitlines through capacitors of
  0.01 to 0.2 fF, whose charge is below ngspice's default chgtol of 1e-14 C, and as the cell
  flipped Newton cycled on the wordline that a kit inverter holds high.
- Attempts, each on the stopped decks by hand: the drawn row's 28 fF on WWL in place of 15 fF
  finished sample 1 but not sample 110040; WWL from a source moved the failure to RWL
  (sample 110048). Without KLU, with RWL from a source, with ``cshunt=1e-15`` or with
  ``chgtol=1e-16`` the deck of sample 110048 finished.
- Fix: ``chgtol=1e-16`` in the write testbench, and the drawn row's wire on its wordlines
  (28 fF on WWL, 22.5 fF on RWL). The whole write bench at the CI seed and at seeds 1, 7 and 11
  (``signoff sim signoff/hohvik.toml write``, 250 draws each) finished every draw, worst
  211.6, 187.1, 197.9 and 211.6 mV, all at sf_cold.

Model bench without the storage half
------------------------------------

In CI run J the model bench stopped at both corners on its SNM deck: "unknown subckt
bitcell_half". The bench drops a deck's includes of cells/, since the cells come from signoff's
netlist, and once the bit cell comes from its extraction that netlist has no storage half. The
bench now keeps, of such an include, the subcircuits that the netlist does not define (a unit
test covers it). ``signoff sim signoff/hohvik.toml model --corner tt,ss_cold`` then gave
access_error_pct 0.473% at tt and 5.038% at ss_cold.

Write-margin fault on the drawn cell
------------------------------------

The planted bit-cell fault is a schematic patch (the pull-up at 1.5 um for 0.15 um). In CI
run J signoff reported that write_margin failed without it too; with the bench fixed, the
patch still cannot reach the write testbench, which simulates the drawn cell's extraction.

- Attempts at a layout patch in its place: the pull-up of one half drawn at l=0.13 um for
  0.25 um gave 160.1 mV at sf_cold (write testbench at sf_cold and ss_cold, CI seed), which
  the 100 mV row passes; drawn at 0.3 or 0.4 um wide it merged Q's net with a neighbour, so
  the testbench found no Q, which is not a figure.
- The fault stays pending. The bit cell's layout fault (the read gates' landing on WWL) is
  caught by LVS.

Another seed on the drawn blocks
--------------------------------

Each mismatch row's thinnest corner was run once more with seed 5 on the drawn blocks (commit
fa1bb7b, ``signoff sim signoff/hohvik.toml BENCH --corner C --seed 5``), and every draw
finished: the column testbench at sf_cold and ss_cold (60 draws, worst low margin 282.2 mV,
sigma/mean of the excess 0.160 at sf_cold, far latch slack sigma/mean 0.185 at ss_cold, every
word latched right), the hold SNM at ff_hot (50 draws, worst 298.5 mV) and the power-up at
ss_cold (60 draws, worst 8.39 ns). The write testbench ran at seeds 1, 7 and 11 (above). Both
sigma/mean figures stay under the 0.25 that puts the mean four sigma of the spread above its
bar.

Column testbench lighter than the macro on the wordline
-------------------------------------------------------

The column testbench put two wordline drivers on RD_EN and WR_EN, where the macro has 16, and
stood the 15 absent cells of row 0 in as 40.31 fF on RWL and 46.71 fF on WWL (their gates at
1.7 fF per um and one extracted cell's wire each). The model's path testbench carried the same
two drivers and the same lumped row. RD_EN's wire was the macro's, but not its 14 other enable
loads, so RD_EN and the read wordline rose early while DWL_EN and SEN, which do not see those
loads, stayed put, and the discharging bitline had that much longer before SEN. At ff_hot,
nominal devices, from ATD falling (``signoff sim signoff/hohvik.toml column --corner ff_hot
--samples 0`` with the edges measured, commit 731b12e against commit a3d4dfe):

==========  ==================  ==================
Edge        Two drivers         Sixteen drivers
==========  ==================  ==================
RD_EN       147 ps              184 ps
RWL0        248 ps              291 ps
DWL_EN      115 ps              115 ps
SEN         451 ps              451 ps
==========  ==================  ==================

The data bitline falls at about 4 V/ns there, so the low margin read 371.6 mV where the macro's
loads give 228.2 mV. Every column row (latch, both margins, both sigma rows) and the model's
margins ran on that testbench, so they all passed on the faster wordline.

- Fix: every row has its driver. The 14 deselected drivers are their enable devices
  (absent_driver in macro/hohvik_column.spice, six devices each, the NAND outputs tied to VDD as
  a low DEC holds them). Against 14 whole drivers on the decoder's outputs, RD_EN and RWL0 moved
  by under 1 ps and the low margin by under 0.5 mV at tt, ss_cold and ff_hot, with 84 devices
  in place of 168.
- Row 0 carries the 15 absent cells whole (extracted), with their bitlines at the idle levels,
  7 holding 1 and 8 holding 0 as in a checkerboard word. The lumped 40.31 fF was heavier than the
  cells: with 16 drivers and the lumped row the low margin at ff_hot was 171.7 mV, with the cells
  218.5 mV. A word of all ones gave 217.2 mV, so the stored bits hardly move the wordline.
- A first try stood the cells in as their wordline devices with Q and QB tied to the rails and
  one cell's wire as a capacitor. RWL0 came 4 to 9 ps late and the low margin 7 to 18 mV low at
  tt, ss_cold and ff_hot: those devices carry the kit's pre-layout overlap and fringe estimate
  (pre_layout=1) on top of the extracted wire, which the extracted cell's devices leave out. The
  whole cells were kept.
- The trip fixture's 3 um NMOS was one finger, and its drain lowered the low margin by 28 to 41
  mV at the five corners against the same column without the fixture (nominal devices, trip point
  from the run with it). Split into two fingers, the bitline sees one shared drain and the cost
  is 19 to 29 mV, below. The fixture stays a kit device, as R19 of the design review asks.

Low margin with nominal devices (``signoff sim signoff/hohvik.toml column --corner C --samples
0``; the old testbench at commit 731b12e, the new one at commit a3d4dfe, and the new one by hand
with the fixture removed):

=========  ==============  ==============  ====================
Corner     Old testbench   New testbench   New, without fixture
=========  ==============  ==============  ====================
tt         424.0 mV        299.8 mV        329.1 mV
ss_cold    370.7 mV        329.9 mV        349.2 mV
ff_hot     371.6 mV        228.2 mV        254.0 mV
sf_cold    351.9 mV        297.7 mV        323.0 mV
fs_hot     324.8 mV        243.8 mV        265.7 mV
=========  ==============  ==============  ====================

Over 30 samples at each corner (``signoff sim`` of the column bench at commit a3d4dfe, CI's seed)
every word latched right and read_margin_low held everywhere, thinnest 156.6 mV at ff_hot
(sample 28), but the sigma/mean of the low margin's excess over 150 mV was 0.390 at ff_hot,
0.312 at fs_hot and 0.289 at sf_cold, against the row's 0.25 (0.218 at tt, 0.198 at ss_cold).
So the low margin is 2.6 to 3.5 sigma above 150 mV at those three corners, not four, and
read_margin_low_sigma is pending there. At ff, 0.9 V and 125 C, inside the specification's
ranges but run by no row, one sample of 30 misses 150 mV (132.6 mV, mean 206.4 mV, sigma 29.6
mV; the same command with ``--at vdd=0.9``), and the fixture accounts for 21.2 mV of the nominal
margin there. With TMARGIN high a nominal discharging bitline is still 180.5 mV above the trip
point at SEN at tt and 102.2 mV at ss_cold (model bench, same commit), where the old testbench
gave 3.9 and 6.2 mV below it. No circuit was changed here.

CI run M (commit dd3b1f1) gave the same figures at every corner. With seed 5 at ff_hot
(``--seed 5``, commit 3ec127d) all 30 draws finished and latched right, the worst low margin
was 178.3 mV, the mean 227.7 mV and the sigma 31.9 mV (sigma/mean of the excess 0.410), and the
far latch's slack had sigma/mean 0.145. The mended testbench costs
more: 1,121 devices against 887, and a tt run took 89 against 76 s from deck to last log line
(``signoff sim`` of the column bench at commits a3d4dfe and 731b12e side by side), 17% more.
