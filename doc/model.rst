Real-number model
=================

The model (model/hohvik.sv) times a read as a chain of stages, one parameter each, and carries
the margins and the standby current as numbers. The model testbench in signoff
(``command = "python3 -m hohvik.model_bench"``) measures every parameter on the transistors at
the corner that it is given. It then runs the model in Icarus and runs the column testbench on
the transistors, and compares the two read access times.

Stages
------

Every stage runs between two crossings of half VDD, and each stage starts on the edge where the
one before it ends. The read access is therefore the sum of the stages:

.. math::

   t_\mathrm{access} = T_\mathrm{DETECT} + T_\mathrm{PULSE} + T_\mathrm{WORDLINE}
                     + T_\mathrm{REPLICA} + T_\mathrm{LATCH} + T_\mathrm{OUTPUT}

With TMARGIN high, :math:`T_\mathrm{REPLICA\_TMARGIN}` takes the place of
:math:`T_\mathrm{REPLICA}`.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Parameter
     - From, to
     - Testbench and load
   * - T_DETECT_NS
     - RE rising at the pin, ATD rising
     - benches/model_detect.sp: kit drivers on every pin, the decoder on the address pins,
       ATD loaded by the enable register and the timing control's input inverter
   * - T_PULSE_NS
     - ATD rising, ATD falling
     - benches/model_detect.sp
   * - T_WORDLINE_NS
     - ATD falling, DWL_EN rising
     - benches/model_path.sp: enable register, timing control, decoder, the wordline drivers
       with the column testbench's enable and row loads, the extracted replica
   * - T_REPLICA_NS, T_REPLICA_TMARGIN_NS
     - DWL_EN rising, SEN rising
     - benches/model_path.sp, SEN loaded by the timing control and its wire
   * - T_LATCH_NS
     - SEN rising, LE rising at the far latch
     - benches/model_path.sp, the LE wire with 15 absent latches and the far one
   * - T_OUTPUT_NS
     - LE rising at the far latch, Q crossing
     - benches/model_path.sp, Q loaded by a kit buffer, the slower of Q rising and Q falling
   * - T_READ_ACK_NS, T_WRITE_ACK_NS
     - start edge, ACK toggle
     - T_DETECT and T_PULSE of that start, plus ATD falling to the ACK toggle in
       benches/model_path.sp
   * - MARGIN_LOW_MV, MARGIN_HIGH_MV
     - bitline against the trip point at SEN
     - benches/column.sp, as the locked margin rows, nominal devices
   * - MARGIN_LOW_TMARGIN_MV
     - bitline against the trip point at the earlier SEN
     - benches/column.sp, read at SEN less the replica's TMARGIN speed-up
   * - HOLD_SNM_MV, WRITE_MARGIN_MV
     - butterfly square, write trip
     - benches/snm.sp and benches/write.sp at 0.9 V, as the locked rows, nominal devices
   * - STANDBY_UA
     - idle supply current
     - benches/model_standby.sp, weighted by the count of each block in the macro

We end the wordline stage at DWL_EN rather than at the read wordline. The replica's dummy
wordline driver is inside T_REPLICA, and the data wordline lies off the timed path, since SEN
and not the bitline decides when the latch opens. The pulse end to RWL is printed as
``read_wordline_ns`` for reference.

The path testbench takes its ATD pulse from a kit buffer, with the width that the detector
testbench measured at the same corner, and senses a bitline driven by a kit buffer. The far
latch's input has therefore settled before LE, which is also true of a read with its full
margin.

With TMARGIN high only the replica speeds up, so the low margin with TMARGIN high is read off
the same column run at the SEN time less :math:`T_\mathrm{REPLICA} - T_\mathrm{REPLICA\_TMARGIN}`.

A standby run of the whole macro costs about 20 CPU-minutes, so the standby current is
the sum of the idle currents of one of each block, each on its own supply: the control (detector,
register, power-on cell, timing control, decoder, replica) once, the decoded wordline driver
once and an idle one 15 times, the column periphery (precharge, sense latch, write driver) 16
times, and a cell storing 0 and a cell storing 1 128 times each. The cells' bitlines hang on the
cells' own supply, so their read and write port leakage is counted once.

Comparison
----------

The model testbench (model/hohvik_model_tb.sv) includes the generated parameter file
hohvik_parameters.svh, writes 0 and reads it, writes 1 and reads it, and prints the longer of
the two reads from RE rising to Q. The transistors' access comes from the column testbench
(benches/column.sp on macro/hohvik_column.spice), measured as the macro check does: from the
start edge at the pin to the last crossing of half VDD by Q, over the two reads that move Q.
The row model_agreement holds the difference to 15% of the transistors' figure at tt and
ss_cold. The row model_access holds the model's own read access to the specification's 8 ns at
ss_cold. The planted fault tests/faults/detector_read_chain_length.patch is aimed at it, because
a slip in a block moves the model and the column together and leaves the agreement intact.

Results
-------

The figures below are from ``signoff sim signoff/hohvik.toml model --corner tt -j 1 --out
build/model_tt`` and the same at ss_cold, at commit 93711db, on the schematics with the
extracted replica and nominal devices. The access times and the error come from the model in
Icarus and from the column testbench on the schematic. Every stage, ACK time, margin and the
standby current is a schematic figure from the testbench named above, and is the parameter that
the model was given.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Figure
     - tt
     - ss_cold
     - Source
   * - Read access (access_ns)
     - 2.081 ns
     - 5.239 ns
     - model
   * - Read access with TMARGIN high
     - 1.985 ns
     - 4.937 ns
     - model
   * - Read access (schematic_access_ns)
     - 2.065 ns
     - 5.223 ns
     - schematic, column
   * - Error (access_error_pct)
     - 0.77%
     - 0.31%
     - model against schematic
   * - T_DETECT_NS
     - 0.138
     - 0.446
     - schematic
   * - T_PULSE_NS
     - 0.990
     - 1.842
     - schematic
   * - T_WORDLINE_NS
     - 0.138
     - 0.433
     - schematic
   * - T_REPLICA_NS
     - 0.496
     - 1.576
     - schematic
   * - T_REPLICA_TMARGIN_NS
     - 0.400
     - 1.274
     - schematic
   * - T_LATCH_NS
     - 0.125
     - 0.371
     - schematic
   * - T_OUTPUT_NS
     - 0.194
     - 0.571
     - schematic
   * - T_READ_ACK_NS
     - 4.302
     - 11.168
     - schematic, blocks
   * - T_WRITE_ACK_NS
     - 3.924
     - 10.254
     - schematic, blocks
   * - Start to ACK, read and write
     - 4.258, 3.972 ns
     - 11.217, 10.623 ns
     - schematic, column
   * - MARGIN_LOW_MV
     - 522.5
     - 358.3
     - schematic, column
   * - MARGIN_LOW_TMARGIN_MV
     - 231.5
     - 145.7
     - schematic, column
   * - MARGIN_HIGH_MV
     - 579.9
     - 514.0
     - schematic, column
   * - HOLD_SNM_MV (0.9 V)
     - 382.2
     - 414.1
     - schematic
   * - WRITE_MARGIN_MV (0.9 V)
     - 321.3
     - 252.3
     - schematic
   * - STANDBY_UA
     - 0.069
     - 0.025
     - schematic, blocks

The whole model testbench took 104 CPU-seconds at tt and 122 at ss_cold (user and system time
of ``signoff sim``, the two corners running side by side).

The column reads are started by RE. The macro testbench starts all reads after the first by an
address change, whose detection takes longer (0.178 ns at tt and 0.569 ns at ss_cold against
0.138 and 0.446 ns, printed as ``detect_address_ns``), so the macro's read access in CI run F
(2.109 and 5.586 ns) is longer than the column's. The sum of the block standby currents at tt
(0.069 uA) is under the macro testbench's 0.084 uA in run F, and we have not traced the
difference.

With the planted detector fault applied to a copy of the tree, ``signoff sim`` of the model
testbench at ss_cold gave a model read access of 8.329 ns against 8.330 ns on the schematic
(0.02% apart), so model_access fails and model_agreement does not. The transition pulse grew
from 1.842 to 4.933 ns.
