Blocks as built
===============

The leaf blocks follow the plan's block table. These ports and structures differ from it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - As built
     - Why
   * - timing_control
     - Gains an output RST that resets the enable register. Its ports are RWEN ATD WE SEN
       LE_FAR DWL_FAR RD_EN WR_EN DWL_EN PRE_B WEN LE RST ACK VDD VSS.
     - The reset comes from LE_FAR on a read and from SEN on a write, through four delay
       stages, and the plan's table had no port for it.
   * - sense_latch
     - Has no LE_OUT. Its ports are RBL LE Q VDD VSS. LE is one net across the 16 columns, and
       the timing control reads it back from beyond the far column as LE_FAR.
     - A buffer per column would put 16 gate delays between SEN and the far latch. The wire
       itself has an RC delay of about 2.5 ps.
   * - row_decoder
     - Predecodes with NOR2 gates on true and complement address lines, then a NAND2 and an
       inverter per row.
     - One stage fewer than NAND2 and inverter predecoders. A to DEC takes 0.78 ns at ss_cold
       in a standalone decoder testbench (schematic, not kept in the repository),
       inside the 1.4 ns transition pulse there.
   * - replica_column
     - Four replica stacks, four TMARGIN stacks and 24 off stacks on the replica bitline in two
       columns, with a dummy stack at each end of each column, the dummy wordline driver with 16
       read-port gate loads, a 4 um precharge PMOS, and a copy of the data sensing inverter.
       Drawn by layout/replica_column.py and simulated from its extraction (see Replica column layout).
     - The stacks sit at bit-cell pitch so that the replica bitline has a data bitline's
       junctions, wire and leakage. Its load has no capacitor, so it tracks a data bitline
       when the capacitor corner moves against the transistors.
   * - data column and macro
     - Hand-written assembly subcircuits ``data_column``, ``hohvik`` and ``hohvik_column`` in
       macro/. The data column has an RBL port so that the column testbench can reach the
       bitline. LE runs past every column and returns from beyond the far one as LE_FAR.
     - signoff lists leaf blocks only, and the testbenches include these levels.
