Replica column layout
=====================

.. image:: replica_column.png

The replica column is drawn by ``layout/replica_column.py`` from the kit's PCells (library
SG13_dev) with plain placement and straight wires. ``make layout`` writes
build/gds/replica_column.gds, and ``make picture`` redraws the picture above from it with
``layout/picture.py``.

Circuit
-------

DWL_EN drives two paths. The dummy row is driven and loaded like a data wordline, and its far
end is DWL_FAR, which holds the precharge and the write drivers until the row has fallen. The
read stacks do not hang on that row. Their access gates are on a stack wordline with a driver
of its own, so they rise early and sharply, and the delay from DWL_EN to SEN is mostly the
replica bitline's own discharge. The bitline then passes a copy of the data sensing inverter at
twice its width and two buffer stages, the second of which drives SEN.

=====================  ==================================================================
Part                   Devices
=====================  ==================================================================
Dummy row driver       two inverters at the near end, the second sized as a data wordline driver
Dummy row              16 gate loads at the bit-cell width, DWL_FAR at the far end
Stack wordline driver  first stage at the DWL_EN pin, second stage (two inverters in parallel) at the far end beside the stacks
Bitline load           stack junctions, five one-finger off NMOS of 20 um, wire, the sensing gates
Sensing                data sensing inverter at twice its width (0.3/0.8 um NMOS, 2.4/0.13 um PMOS)
SEN buffer             low-trip inverter (1.2 um NMOS), then a 7.2 um PMOS into the SEN wire
=====================  ==================================================================

Floorplan
---------

The dummy row runs along the bottom. The dummy row driver sits at the near end with the first
stage of the stack wordline driver, and the 16 gate loads follow at the bit-cell width of
4.8 um, so DWL_FAR on Metal2 is as long as a data row. The first stage's output runs on Metal3
above the PMOS to the second stage at the far end, which drives the stack wordline up a Metal3
bus into the stack columns.

The read stacks stand in two columns at the bit-cell height of 4.0 um, all in one orientation,
with a dummy stack at each end of each column. Every stack has its own substrate tap. Each column
carries six Metal3 buses (stack wordline, VSS shield, bitline, VSS, VDD and TMARGIN), and each
stack reaches them by Metal2 stubs, so a stack's kind is set only by where its gate stubs land.
The shield keeps the stack wordline off the bitline. The five bitline load devices stand left
of the first column, each with its own tap, and reach the bitline and the shield on Metal2. The
two columns are joined above the stacks, where the precharge PMOS, the sensing inverter and the
two SEN buffers sit.

The active stacks are spread evenly over the 30 positions, with the TMARGIN stacks between the
ON stacks, so the bitline's wire is shared alike by both kinds.

Counts
------

Each count is set in two places, which LVS holds equal:

====================  ===========================================  ======================================
Count                 Layout script (top of the file)              Schematic (cells/replica_column.spice)
====================  ===========================================  ======================================
ON stacks             ``ON_STACKS = 3``                            lines ``XON1`` to ``XON3``
TMARGIN stacks        ``TMARGIN_STACKS = 3``                       lines ``XTM1`` to ``XTM3``
OFF stacks            ``OFF_STACKS = 24``                          lines ``XOFF1`` to ``XOFF24``
Columns               ``STACK_COLUMNS = 2``                        four ``XDUM`` lines (two a column)
Bitline load devices  ``LOAD_DEVICES = 5``, ``LOAD_WIDTH = 20.0``  lines ``XCAP1`` to ``XCAP5``
====================  ===========================================  ======================================

The sum of the first three must divide evenly by the number of columns. After a change, run
``make layout`` and ``signoff run signoff/replica.toml`` for DRC, LVS and the delay row.

Results
-------

The figures below are from ``signoff run signoff/replica.toml`` in CI run K (commit 9aff83f) on
the extracted layout (capacitance only, no mismatch). It ended SIGNOFF PASS: DRC found no error
in the kit's deck, LVS matched, and the planted fault (the TMARGIN stacks' driver gates drawn
onto the stack wordline bus) was caught by LVS. The cell is 10,708 um2 with 156.9 fF of
extracted wiring, most of its area the empty corner between the dummy row and the stack
columns.

The delay is taken from DWL_EN's rising edge at the replica's port, driven by a kit buffer, to
SEN's rising edge. SEN and DWL_FAR carry the timing control's gate inputs (kit gates) and a kit
MIM capacitor of 13 fF that stands for the 77 um wire across the array.

=========  =====================  ======================  ======================
Corner     DWL_EN to SEN (ns)     TMARGIN high (ns)       DWL_EN to DWL_FAR (ns)
=========  =====================  ======================  ======================
tt         0.483                  0.339                   0.148
ss_cold    1.849                  1.207                   0.459
ff_hot     0.325                  0.236                   0.111
sf_cold    1.356                  0.894                   0.335
fs_hot     0.966                  0.670                   0.282
=========  =====================  ======================  ======================

The row holds the delay to 2.5 ns with TMARGIN low. The Budgets section of Hohvik architecture
gives 1.8 ns to the bitline and replica stage and 1.3 ns to the wordline enable and driver.

The counts were set on the column testbench with this extraction (doc/design_notes.rst,
Replica delay made mostly of its own discharge), and the load devices again once the data
column was drawn (Read margin with drawn bitlines). In the first cut of this floorplan (four
load devices, 3.0 um rows) the replica bitline carried 39 fF of wire and the stack wordline
28.5 fF.
TMARGIN high moves SEN 0.48 ns earlier at ss_cold and 0.11 ns at tt. The TMARGIN screen is in
the design notes (TMARGIN with the stack wordline).
