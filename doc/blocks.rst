Blocks as built
===============

The leaf blocks follow the plan's block table. These ports and structures differ from it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - As built
     - Why
   * - transition_detector
     - The pulse ends when a quarter-size copy of the row decoder's select path (predecode NOR2,
       row NAND2 and inverter, with their loads) has settled and no start is active. The copy
       starts with the pulse and then discharges the stretcher node through a device weaker
       than one start device.
     - A long-channel stretcher alone made the pulse twice the decoder delay or more at every
       corner. With the copy the pulse lasts the last start plus a short decay at least, and
       covers the decoder by 1.47 to 2.06 times (see Transition pulse from a decoder copy).
   * - timing_control
     - Gains an output RST that resets the enable register and an input POR from the power-on
       cell. Its ports are RWEN ATD WE SEN LE_FAR DWL_FAR POR RD_EN WR_EN DWL_EN PRE_B WEN LE RST
       ACK VDD VSS.
     - LE is a pulse from SEN, as long as a copy of the far latch's capture path plus margin. The
       reset is a level: POR, or the delayed SEN with LE and LE_FAR both low, so a read resets
       after the end of LE_FAR and a write at the end of the pulse. The plan's table had no port
       for either. The recovery delay is the quiet gate's own long-channel PMOS stack, and the
       ACK flip-flop takes the idle NAND's output as its inverted clock, so the recovery and ACK
       path has five nodes fewer than the first cut.
   * - power_on
     - A new leaf with ports POR VDD VSS: a comparator between an hv NMOS with the full supply as
       gate drive and an lv NMOS with half of it, which releases POR at 0.61 to 0.75 V on a slow
       ramp and then switches its own divider off.
     - The enable register must come up idle from any ramp, and on a slow ramp SEN makes no edge
       that would reset it.
   * - sense_latch
     - Has no LE_OUT. Its ports are RBL LE Q VDD VSS. LE is one net across the 16 columns, and
       the timing control reads it back from beyond the far column as LE_FAR.
     - A buffer per column would put 16 gate delays between SEN and the far latch. The wire
       itself has an RC delay of about 2.5 ps.
   * - row_decoder
     - Predecodes with NOR2 gates on true and complement address lines, then a NAND2 and an
       inverter per row.
     - One stage fewer than NAND2 and inverter predecoders. A to DEC takes 0.78 ns at ss_cold
       in a standalone decoder testbench (schematic, not kept in the repository), and 0.57 ns from
       the address pin in the address testbench.
   * - replica_column
     - Three replica stacks, three TMARGIN stacks and 24 off stacks on the replica bitline in two
       columns, with a dummy stack at each end of each column, the dummy wordline driver (sized as
       a data wordline driver) with 16 read-port gate loads, a stack wordline driver of its own,
       five one-finger off NMOS of 20 um as bitline load, a 4 um precharge PMOS, and a copy of
       the data sensing inverter at twice its width.
       Drawn by layout/replica_column.py and simulated from its extraction (see Replica column layout).
     - The stacks sit at bit-cell pitch so that the replica bitline has a data bitline's
       junctions, wire and leakage. Its load has no capacitor, so it tracks a data bitline
       when the capacitor corner moves against the transistors.
   * - data column and macro
     - Hand-written assembly subcircuits ``data_column``, ``hohvik`` and ``hohvik_column`` in
       macro/. The data column has an RBL port so that the column testbench can reach the
       bitline. LE runs past every column and returns from beyond the far one as LE_FAR.
       The bit cell, precharge, sense latch and write driver are drawn (doc/column_layout.rst),
       so the assemblies carry estimated loads only for the wires that no script draws yet.
     - signoff lists leaf blocks only, and the testbenches include these levels.
