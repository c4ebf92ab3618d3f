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
  Whether it came up set in a given run is not recorded. A power-on bias that survives mismatch
  remains open, and is listed in signoff/pending.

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
