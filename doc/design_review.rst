Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan.
A second reading of the plan added four cases (S1 to S4). The first transistor cut was then
reviewed as a whole circuit (R11 to R23), the revised timing plan once more (R24 to R28), the signed-off
specification (R29 to R35), and the replica and cost plan that followed (R36 to R40), and a check of the column testbench
against the macro (C1). The table keeps each failing case,
its severity, the fix as built, and the test or run that covers it. Where a part is not built
yet, the row says which later part will cover it, and signoff/pending lists that part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - Read margin at ss_cold over 30 samples. The bitline at SEN has 30 to 40 mV of sigma, so a
       50 mV allowance fails near 2.5 sigma.
     - serious
     - Read stack 0.6 um wide (14 mV threshold sigma) and four replica stacks averaged. The
       replica's load was set for about 330 mV of nominal low margin at sf_cold and ss_cold on
       the two-driver column bench. With all 16 drivers' loads it is 297.7 and 329.9 mV, under
       four sigma at sf_cold, ff_hot and fs_hot (C1, pending).
     - read_margin_low and read_margin_high at five corners with 30 samples (column bench).
       In the 300-sample run at ss_cold of ``make sweeps`` the worst low margin of the 298 draws
       that finished is 248 mV (doc/sweeps.rst).
   * - R2
     - A read of 0 at ss_cold. SEN reset the register one gate after opening LE, so the far
       latch closed before it opened.
     - serious
     - LE is taken back from beyond the far column (LE_FAR) and resets the enable register
       through four delay stages in timing_control. The wordline, precharge and write drivers
       follow the register.
     - function and read_access at every corner (macro bench), column bench under mismatch.
   * - R3
     - A write of 0 at ss_cold. The write drivers released while the far end of WWL was still
       high.
     - serious
     - Precharge and write drivers are held by BUSY = RWEN or DWL_FAR, so they return only after
       the dummy wordline's far end has fallen.
     - function rows (macro bench), column bench whose cells are all set by real writes.
   * - R4
     - ff_hot, WE high, A skewed by 0.5 ns. The short pulse ended on an intermediate address
       and wrote a third word.
     - serious
     - A write starts only on WE's rising edge. The transition detector gives no pulse for an
       address change while WE is high, and A and D must be stable while WE is high.
     - The address-skew read of ``make sweeps`` (benches/skew.sp, 0.4 ns of skew at ff_hot): 0 bit
       errors and 2.081 ns on the circuits of commit c0223af (doc/sweeps.rst, schematic with the
       extracted replica, nominal devices). The datasheet gives the absorbed skew (the transition
       pulse at ff_hot) and the port rules.
   * - R5
     - A late read at ss_cold looks finished to the BIST, so a stuck-at cell is reported at the
       wrong address.
     - serious
     - The macro has an ACK output that toggles at the end of every read and write.
     - ACK is built and toggles in the macro bench. The sequencer and the bist bench are not
       built yet (pending: march_sequencer).
   * - R6
     - A macro run may cost several times its CPU budget.
     - serious
     - Macro and energy benches set ``minutes = 60``, the bitcell fault is aimed at
       write_margin, the stretch access row runs one pattern.
     - The CPU time of each bench is reported with each CI run.
   * - R7
     - Input edge to pulse takes 0.7 to 0.8 ns at ss_cold.
     - minor
     - The budget carries 0.8 ns.
     - read_access at every corner.
   * - R8
     - Energy nearer 1.9 pJ than 1.2 pJ.
     - minor
     - The pulse delay uses long-channel devices, not a capacitor.
     - access_energy (energy bench).
   * - R9
     - A detector built from an "edge on any input" table doubles the operations.
     - minor
     - The transition detector pulses only on start events.
     - function rows (the post-processor derives each operation from the pins and counts the
       wordlines raised).
   * - R10
     - Idle defined too early. A new edge found the replica bitline still low.
     - minor
     - ACK toggles only after RWEN, DWL_FAR and SEN are all low and a further delay of four
       long-channel stages has passed, which covers the replica's recharge from its trip
       point to VDD.
     - macro bench at the cycle time of each corner.
   * - S1
     - ss_cold, RE high. Moving A to a write address starts a read that the WE pulse then cuts
       short, so the write can be lost.
     - serious
     - Port rule: RE must be low before A changes for a write and until WE falls, and WE stays
       high until ACK toggles.
     - The benches keep to the rule, and the port rules of the README and the datasheet state it.
   * - S2
     - A read that starts at the permitted cycle time finds the replica 45 mV low, so SEN comes
       early and the low margin shrinks. A column bench with relaxed spacing hides this.
     - serious
     - The column bench starts each measured read exactly one cycle time after the previous
       write, which also discharged the replica. ACK is derived from a recovery delay after SEN
       falls, not from SEN alone.
     - read_margin_low (column bench).
   * - S3
     - A decoder that ignores one address bit passes both checkerboard runs.
     - serious
     - The macro post-processor counts, for every operation, each wordline other than the
       addressed one that rises, and a missing addressed wordline, into bit_errors.
     - function rows. tests/test_macro_check.py plants a second raised row in a synthetic run.
   * - S4
     - ACK's level after power-up is arbitrary, so a sequencer that assumes 0 runs one
       operation ahead.
     - serious
     - ACK's initial level is documented as arbitrary. The sequencer takes the synchronised
       level as its reference before its first operation, once both synchroniser stages agree.
     - bist_bench (doc/bist.rst): clean runs with ACK starting at 0 and at 1, and with ACK
       toggling during and after reset.
   * - R11
     - The latch stayed open about 2.3 ns after SEN at ss_cold, so a cell with a third of its read
       current still read right with TMARGIN high.
     - serious
     - LE is a short pulse formed from SEN's rising edge in timing_control, and the register reset
       follows the end of LE_FAR.
     - latch row and read-margin rows (column bench, 30 samples at five corners). The TMARGIN
       screen of ``make sweeps`` (doc/sweeps.rst).
   * - R12
     - The replica fired 2.3 to 2.9 times later than a data bitline reached the trip point, and
       its MIM capacitor moved with the capacitor corner.
     - serious
     - The MIM capacitor is gone. The replica bitline carries 30 stack positions of junction and
       drawn wire (5 ON, 15 TMARGIN, 10 OFF), and the dummy wordline driver matches a data wordline
       driver. The counts were set on the extracted layout.
     - read_margin_low and read_margin_high (column bench with the extracted replica), the
       passives-against-transistors crossings of ``make sweeps``.
   * - R13
     - RWEN hung at half the supply for about 15 ns during the ramp, with set and reset both high.
     - serious
     - A power-on cell (power_on) holds the register reset until the supply is up, and a SEN
       level resets a register that landed set while the replica bitline is still low.
     - powerup row (project row, 30 samples at five corners, 40 ns and 10 us ramps).
   * - R14
     - Both ss_cold macro runs stopped at 60 minutes in the sparse solver's fill-in.
     - serious
     - ``pivtol=1e-25`` in the spice options.
     - function and read_access at ss_cold in CI.
   * - R15
     - The energy bench could not fail: a dead macro drew almost nothing.
     - serious
     - The energy bench's post script checks every word read and one ACK toggle per operation.
     - access_energy row, tests/test_macro_check.py (a dead macro's waveform fails).
   * - R16
     - The write-trip extractor took a flip before the sweep as the best cell.
     - serious
     - A flip before the sweep starts, or with the bitline above VDD less 10 mV, is rejected.
     - write_margin row, tests/test_write_trip.py.
   * - R17
     - ACK was never checked, so a dropped write or a runt ACK went unseen.
     - serious
     - The macro check counts exactly one ACK toggle per operation, each before the next start,
       into bit_errors. The cycle time comes from the measured start-to-ACK time.
     - function rows, tests/test_macro_check.py.
   * - R18
     - Rare column runs stopped with "timestep too small" at the end of the supply ramp.
     - minor
     - The column testbench sets ``chgtol=1e-15`` and powers the kit drivers before the macro.
       With the tolerance alone 3 of 300 draws at ss_cold still stopped on an input driver while
       both supplies ramped, and all three finished with the drivers powered first (hand reruns).
       A later 300-draw run stopped once more, in sample 5 at 43.8 ns on WE, and a breakpoint
       grid over the end of the macro's ramp made it finish. The column bench now starts from an
       operating point with no ramp. Its trip-point sweep then failed to find an operating point
       in 1 draw of 30 (seed 11) and in 3 of 300 at sf_cold and 1 of 300 at ss_cold (commit
       9f626f1). Without nodesets and with a transient operating point of 10 ps steps as
       ngspice's last fallback, each of those draws finished in a hand rerun, and so did draws
       1 to 300 at sf_cold in a copy of the deck cut to the trip-point sweep. The 300-draw run at
       sf_cold, rerun with the testbench of CI run I, finished all 300 draws (3 through the
       fallback), and so did the one at ss_cold (300 draws, 5 through the fallback, commit
       08c5ebf; design notes, "Column testbench: an operating point that failed for one draw").
     - read-margin and latch rows (every one of the 150 column runs must give a figure).
   * - R19
     - The trip point was found through an ideal switch on the read bitline.
     - minor
     - A kit 3.3 V NMOS (3 um in two fingers) joins the bitline to the forcing source of the DC
       sweep (R33), gate at 3.3 V there and at 0 V in the reads, where its drain lowers the low
       margin by 19 to 29 mV.
     - read-margin rows (column bench).
   * - R20
     - The write bench swept only the Q side.
     - minor
     - Each write bitline is swept in turn and the worse trip is printed.
     - write_margin row, tests/test_write_trip.py.
   * - R21
     - The transition pulse was 1.56 to 1.79 ns at ss_cold against a 0.78 ns decoder.
     - minor
     - The pulse device is 2.4 um long instead of 3.4 um. After the read-start fix (a runt ATD in
       8 of 300 draws at ss_cold, doc/design_notes.rst) the pulse is 0.81 ns at tt, 1.49 ns at
       ss_cold and 0.87 ns at ff_hot, and covers the decoder by 2.6 times at ss_cold and 6.5 times
       at ff_hot (benches/address_pulse.sp, schematic, nominal), so a read absorbs 0.87 ns of
       address skew at ff_hot.
     - function and read_access rows, the address-skew run of ``make sweeps``.
   * - R22
     - A high read bitline sits 46 to 66 mV above VDD at SEN, kicked by PRE_B and RWL.
     - minor
     - None. The kick is part of the high bitline the latch sees. Coupling between neighbouring
       bitlines is not modelled.
     - read_margin_high (column bench).
   * - R23
     - The wordline load per absent cell was 1.0 fF instead of 1.36 fF.
     - minor
     - Row 0 of the column assembly carries the 15 absent cells whole, and the gates of the
       absent columns on PRE_B, WEN and LE.
     - read-margin and latch rows (column bench).
   * - R24
     - On a write LE stays low, so a reset from LE_FAR alone never ends a write.
     - serious
     - On a write the register resets from the end of the pulse inside timing_control.
     - function rows (macro bench, 16 writes a run).
   * - R25
     - On a slow ramp SEN never makes an edge, so a register that lands set locks the macro.
     - serious
     - The power-on signal holds the register reset and the replica precharge until the supply
       passes a level set by the threshold difference of an hv and an lv NMOS, 0.61 to 0.75 V on
       a 10 us ramp at every corner and mismatch sample (schematic).
     - powerup row at the 10 us ramp, which also prints the release level (por_release_v).
   * - R26
     - The CPU budget did not close: 271 to 293 CPU-minutes before the smaller benches.
     - serious
     - ``pivtol=1e-25``, the macro cycle from the measured ACK, and lumped wire loads. Not met
       after three attempts (doc/design_notes.rst). The 1 fC charge tolerance is the loosest that
       keeps the read access at ss_cold within 1% of a tight run, and at it the eleven macro runs
       alone take about 211 CPU-minutes (pending: ci_cost).
     - The cost table of doc/cpu_time.rst from the CI run.
   * - R27
     - A pulse just long enough on nominal devices leaves the far latch holding the old word in
       about half of the mismatch samples.
     - serious
     - The LE pulse is the far latch's capture time plus four sigma, from a latch-capture bench
       (benches/latch_capture.sp), through a delay that copies the latch's capture path.
     - latch row (column bench, LE out to the far column and back, 30 samples at five corners).
       In a 300-sample run at ss_cold every draw that started its reads latched the right word,
       and the 8 latch errors were reads that never started. After the read-start fix every one
       of the 298 draws that finished latched every word (doc/sweeps.rst). The capture bench times both
       directions. After the latch resize the slower one takes 332 ps with four sigma at ss_cold
       against a 416 ps pulse, so the pulse is wider than it needs to be (pending:
       le_pulse_capture).
   * - R28
     - The latch samples about 0.8 ns after SEN, so TMARGIN gets the same grace.
     - medium
     - Three attempts with stacks on the dummy row failed (doc/design_notes.rst): TMARGIN moved SEN
       at most 0.31 ns at ss_cold and first failed a cell at 60% of its read current. The rebuilt
       replica puts the stacks on a stack wordline of their own (R30, R31), and TMARGIN high now
       moves SEN 0.48 ns at ss_cold.
     - The screen of R31 and R38.
   * - R29
     - CI on a 2-core machine. The signed-off sign-off cost 529.5 CPU-minutes, about 4.4 hours
       there, over CI's 120 minutes.
     - serious
     - KLU in the macro, energy, column, power-up, write, hold SNM and skew decks, a column bench of five operations from an
       operating point with its trip point from a DC sweep, and a recovery and ACK path of three
       stages in place of eight. Not met: CI run H took 341.4 CPU-minutes and CI run I 482.0 on a machine that ran every
       unchanged testbench 1.3 to 1.6 times slower (pending: ci_cost).
     - The cost table of doc/cpu_time.rst from the CI run.
   * - R30
     - The low read margin at sf_cold sat 2.75 to 2.94 sigma above 150 mV, because SEN followed a
       fixed chain after the replica's own crossing.
     - serious
     - The replica's stacks hang on a stack wordline of their own with its second stage beside
       them, the sensing inverter is the data copy at twice its width with a low-trip buffer and a
       7.2 um SEN pull-up after it, and the bitline carries 3 ON, 3 TMARGIN and 24 OFF stacks and
       three 20 um off NMOS as junction load (doc/replica_column.rst).
     - read_margin_low_sigma (sigma/mean of low_margin_mv - 150 at most 0.25, 30 samples at five
       corners) and read_margin_low. CI runs H and I at sf_cold: mean 353.3 mV, sigma 31.3 mV, worst 264.0 mV, sigma/mean of the excess 0.154.
   * - R31
     - TMARGIN passed cells at 60 to 75% of the read current, since it could move only the
       replica's own discharge, about 0.3 of its 1.54 ns.
     - serious
     - The TMARGIN stacks sit on the early stack wordline with the ON stacks, and their count (3)
       is set from the screen. TMARGIN high moves SEN 0.48 ns earlier at ss_cold and 0.11 ns at tt
       (replica bench, extracted, commit 01e4a99).
     - The screen of the column deck with the read-stack patches at ss_cold and tt, nominal
       devices, commit 01e4a99 (doc/design_notes.rst, TMARGIN with the stack wordline): with
       TMARGIN high the 75% cell fails at ss_cold and the 65% cell at tt, below which every
       cell's margin with TMARGIN low is under 150 mV, and a nominal array passes.
       ``make sweeps`` reran the screen on the merged circuits (commit 9f626f1) with the same
       outcomes and margins within 6.0 mV (doc/sweeps.rst, doc/design_notes.rst).
   * - R32
     - The write bench stopped with "timestep too small" at the flip for seed 11 at ff_hot.
     - serious
     - The deck's tight reltol kept Newton in a cycle at the regenerative flip, down to a
       1.25e-21 s step. The default reltol with KLU finishes every draw, within 0.74% of a run at
       reltol 1e-4 and 0.1 ns steps.
     - write_margin (250 runs). Seed 11 at ff_hot (50 draws) and the 300-draw write run at ff_hot
       of ``make sweeps`` (doc/sweeps.rst) finished every draw.
   * - R33
     - The trip point from a transient sweep read up to 14 mV high at ss_cold.
     - medium
     - A DC sweep of the forcing source through the kit's hv NMOS, in the same run as the reads,
       from VDD down (a sweep from 0 V found no operating point in one sf_cold draw), with no
       nodesets and a transient operating point of 10 ps steps as the last fallback (R18).
     - read_margin_low and read_margin_high (column bench, every run).
   * - R34
     - The transition pulse was 1.84 ns at ss_cold, twice what the decoder needs, and read access
       5.48 ns.
     - medium
     - The pulse ends on a quarter-size copy of the decoder's select path. It is 0.892 ns at
       ss_cold against 0.572 ns of decoding and 0.275 ns at ff_hot (address bench, nominal). Its
       end is set by the last start plus a short decay, so it covers the decoder 1.47 to 2.06
       times rather than 1.2, and the enable-to-wordline path was not shortened (pending:
       front_end_budget). Read access at ss_cold is 4.540 ns in CI runs H and I.
     - read_access (macro bench, five corners). The absorbed skew (0.28 ns at ff_hot) is in the
       README and the datasheet.
   * - R35
     - Read and replica bitlines undershoot to about -0.1 V when the wordline falls with the
       precharge still off.
     - minor
     - No fix. The undershoot is no failure of any row, and it was not measured again on this
       tree.
     - None.
   * - R36
     - A fast dummy wordline would release the write drivers while the written row is still up.
     - serious
     - The full-length, full-load dummy row stays, with DWL_FAR as the interlock for precharge
       and the write drivers. Only the stacks move to the separate stack wordline.
     - function rows (macro bench, five corners), the latch row (column bench, real writes under
       mismatch), and the replica bench's DWL_EN to DWL_FAR delay (doc/replica_column.rst).
   * - R37
     - A 0/1 latch check over 30 draws cannot show capture plus four sigma.
     - serious
     - The column bench prints the far latch's slack (LE at the far column falling at 50% against
       HOLD_B at 50%) on both measured reads. The LE pulse itself is unchanged (pending:
       le_pulse_capture).
     - latch_slack_sigma (sigma/mean at most 0.25, 30 samples at five corners). CI runs H and I:
       sigma/mean 0.126 to 0.156, thinnest slack 15.5 ps at ff_hot.
   * - R38
     - TMARGIN's shift was set against LE's closing edge, not the decision point.
     - serious
     - The TMARGIN stacks are set from the screen, which judges the latched word. The decision
       delay was not measured apart from the screen, so the two bounds are shown by the screen's
       outcomes: the 75% cell fails and a nominal array passes at ss_cold, and likewise the 65%
       cell and a nominal array at tt. With TMARGIN high a bitline 54.6 mV above the trip point
       at SEN still latched right at ss_cold and one 112.2 mV above latched wrong (89.4 and
       148.7 mV at tt), which brackets the decision point after SEN (screen of commit 9f626f1).
     - The screen as in R31. A nominal array also writes and reads with TMARGIN high at ss_cold
       and tt (column bench with ``--at tmargin=1``, commit 01e4a99, latch_errors 0).
   * - R39
     - The 3sigma statistic holds three sigma, not four.
     - serious
     - The column bench prints low_margin_excess_mv, and its row holds sigma/mean to 0.25.
     - read_margin_low_sigma, as in R30.
   * - R40
     - Faster edges do not cut a macro run's cost, since each operation costs 250 to 300 points
       at every corner.
     - serious
     - Events were counted instead. The recovery path has three stages in place of eight (a tt
       macro run fell from 48,394 to 43,517 Newton iterations), and the column bench has five
       operations and no supply ramp. The power-up step limit stays, and the SEN-edge grid is now
       50 ps, since 100 ps read the latch slack 3.5% high at sf_cold.
     - The cost table of doc/cpu_time.rst.
   * - R36-R40, lesser
     - The column bench from an operating point no longer checks that POR releases under
       mismatch. A read started by an address change needs a fifth operation. TMARGIN's stacks
       also fire on writes.
     - minor
     - The power-up bench counts POR released among its idle conditions. The column bench's
       high-margin read is started by an address change with RE high, so every mismatch draw
       judges such a read. A nominal array writes and reads with TMARGIN high (R38).
     - powerup row, read_margin_high and the latch row.
   * - C1
     - The column testbench drove RD_EN with 2 of 16 wordline drivers, so its low margins read high.
     - serious
     - All 16 drivers' enable loads and row 0's cells whole (design notes).
     - read-margin rows; read_margin_low_sigma pending.
