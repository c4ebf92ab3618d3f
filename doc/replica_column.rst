Replica column layout
=====================

.. image:: replica_column.png

The replica column is drawn by ``layout/replica_column.py`` from the kit's PCells (library
SG13_dev) with plain placement and straight wires. ``make layout`` writes
build/gds/replica_column.gds, and ``make picture`` redraws the picture above from it with
``layout/picture.py``.

Floorplan
---------

The dummy row runs along the bottom. Its driver (two inverters) sits at the near end, and the 16
gate loads follow at the bit-cell width of 4.8 um, so the dummy wordline on Metal2 is as long as a
data row. At the far end the wordline climbs a Metal3 bus into the stack columns.

The read stacks stand in two columns at the bit-cell height of 3.0 um, all in one orientation,
with a dummy stack at each end of each column. Every stack has its own substrate tap. Each column
carries six Metal3 buses (dummy wordline, VSS shield, bitline, VSS, VDD and TMARGIN), and each
stack reaches them by Metal2 stubs, so a stack's kind is set only by where its gate stubs land.
The shield keeps the dummy wordline off the bitline. Without it, the extraction gave 11.3 fF from
the dummy wordline to the bitline, about half of the bitline's wire. The two columns are joined
above the stacks, where the precharge PMOS, the sensing inverter and the two SEN buffers sit.

The active stacks are spread evenly over the 30 positions, with the TMARGIN stacks between the
ON stacks, so the bitline's wire is shared alike by both kinds.

Stack counts
------------

Each count is set in two places, which LVS holds equal:

========================  ==========================================  ====================================
Count                     Layout script (top of the file)             Schematic (cells/replica_column.spice)
========================  ==========================================  ====================================
ON stacks                 ``ON_STACKS = 5``                           lines ``XON1`` to ``XON5``
TMARGIN stacks            ``TMARGIN_STACKS = 15``                     lines ``XTM1`` to ``XTM15``
OFF stacks                ``OFF_STACKS = 10``                         lines ``XOFF1`` to ``XOFF10``
Columns                   ``STACK_COLUMNS = 2``                       four ``XDUM`` lines (two a column)
========================  ==========================================  ====================================

The sum of the first three must divide evenly by the number of columns. After a change, run
``make layout`` and ``signoff run signoff/replica.toml`` for DRC, LVS and the delay row.

Results
-------

The figures below are from CI run F (``signoff run signoff/replica.toml`` in a fresh clone,
commit b9095ef) on the extracted layout (capacitance only, no mismatch) with 5 ON, 15 TMARGIN and
10 OFF stacks. It ended SIGNOFF PASS: DRC found no error in the kit's deck, LVS matched, and the
planted fault (the TMARGIN stacks' gates drawn onto the dummy wordline) was caught by LVS. The
cell is 7,770 um2, most of which is the empty corner between the dummy row and the stack columns.

The delay is taken from DWL_EN's rising edge at the replica's port, driven by a kit buffer, to
SEN's rising edge. SEN and DWL_FAR carry the timing control's gate inputs (kit gates) and a kit
MIM capacitor of 13 fF that stands for the 77 um wire across the array.

=========  =====================  ======================
Corner     DWL_EN to SEN (ns)     TMARGIN high (ns)
=========  =====================  ======================
tt         0.467                  0.377
ss_cold    1.536                  1.227
ff_hot     0.326                  0.263
sf_cold    1.090                  0.862
fs_hot     0.909                  0.726
=========  =====================  ======================

The row holds the delay to 2.5 ns with TMARGIN low. The Budgets section of Hohvik architecture
gives 1.8 ns to the bitline and replica stage and 1.3 ns to the wordline enable and driver.

The stack counts were set on the column bench with this extraction, so that a nominal data
bitline is well below the sensing trip point at SEN at sf_cold and ss_cold (see the design
notes). TMARGIN high moves SEN 0.31 ns earlier at ss_cold, where the screen needs more, because
most of the delay (the dummy wordline and the sensing inverter, down to about 1.23 ns) does not
depend on the stack count (doc/design_notes.rst, TMARGIN stacks and the fixed part of the replica
delay). The wire capacitances of this layout were not read out of run F.
