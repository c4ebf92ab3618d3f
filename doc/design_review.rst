Design review
=============

The plan was reviewed before design by readers who had only the specification and the plan.
A second reading of the plan added four cases (S1 to S4). The table keeps each failing case,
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
     - Read stack 0.6 um wide (14 mV threshold sigma), four replica stacks averaged, and a
       7 by 7 um MIM capacitor on the replica bitline. The first cut keeps the replica slow, so
       a discharging data bitline is within about 40 mV of ground at the SEN edge (column bench,
       run B of the README, schematic) and the low
       margin is set by the trip point. The capacitance is not yet trimmed for access time.
     - read_margin_low and read_margin_high at five corners with 30 samples (column bench).
       The 300-sample run of ``make sweeps`` is not built yet.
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
     - Not covered yet. The address-skew run of ``make sweeps`` and the datasheet's input timing
       table are still to come (pending: datasheet).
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
     - The benches keep to the rule. The datasheet that states it is not written yet
       (pending: datasheet).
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
     - ACK's initial level is documented as arbitrary. The sequencer must sample the
       synchronised level before its first operation.
     - Not built yet (pending: march_sequencer), whose bench must start with ACK at 0 and at 1.
