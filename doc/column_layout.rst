Data column layout
==================

.. image:: column_blocks.png

The bit cell and the three blocks of a data column are drawn by short KLayout scripts in layout/,
from the kit's PCells and plain shapes. ``make layout`` writes them to build/gds/ with the replica
column, and ``layout/column.py`` then places one data column from them (write driver, 16 cells
with every other row flipped about x, precharge, sense latch) for its area. ``make picture``
redraws the pictures here. Each block has a configuration of kind analog in signoff/ that runs
DRC, LVS, extraction (capacitance only) and one row on that block, and the macro configuration
simulates the extracted netlists of all four wherever a testbench uses them.

Floorplan
---------

Every block of a column is 4.8 um wide. The cell is 4.0 um tall: the read port sits between the
two storage halves, so Q crosses under the NMOS and QB over the PMOS, each in a band of its own,
and at 3.0 um no arrangement of these bands was found that passed DRC. The replica's read stacks
are drawn at the same 4.0 um row pitch.

The write driver sits above the array and the precharge and sense latch below it, so each
bitline ends where it is used and no block carries another's bitline through it. The vertical
nets run on Metal2 tracks at fixed places in the column, and the horizontal nets on Metal3 from
edge to edge, so that the blocks abut.

=======  ===========  ==========================================================
Net      Layer        Place
=======  ===========  ==========================================================
WBL      Metal2       x = 0.5 um, write driver and cells
VSS      Metal2       x = 1.5 um, write driver, cells and sense latch
RBL      Metal2       x = 2.4 um, cells, precharge and sense latch
VDD      Metal2       x = 3.3 um, every block
WBLB     Metal2       x = 4.3 um, write driver and cells
WWL      Metal3       across the cell
RWL      Metal3       across the cell
PRE_B    Metal3       across the precharge
LE       Metal3       across the sense latch
WEN      Metal3       across the write driver
=======  ===========  ==========================================================

.. image:: bitcell_tile.png

The 2 by 2 tile above (rows flipped about x, so that they share the VDD rail and the NWell) is a
cell of its own in signoff/bitcell.toml and passes DRC and LVS against four bitcell instances,
which shows that cells abut in both directions. The two storage halves are mirror images about
the RBL track. Each cell has its own ntap and ptap. The abutment of the periphery blocks with
the array and with each other was not checked by DRC or LVS: no configuration lists the
assembled column.

Blocks
------

Each row is run at every corner on the extracted block. The figures are from CI run K
(commit 9aff83f).

==============  ==============  =====================================================  ===========  ===========
Block           Size (um)       Row                                                    Limit        Worst
==============  ==============  =====================================================  ===========  ===========
bitcell         4.80 x 4.00     read current of a stored 1 into RBL at VDD             25 uA min    27.81 uA
precharge       4.80 x 4.40     RBL from 0 V back to 95% of VDD after PRE_B falls      0.4 ns max   0.393 ns
sense_latch     4.80 x 16.15    LE at the far latch to HOLD_B at half VDD              375 ps max   403.4 ps
write_driver    4.80 x 20.80    WEN rising to the driven write bitline at 10% of VDD   1.0 ns max   0.761 ns
==============  ==============  =====================================================  ===========  ===========

Every worst figure is at ss_cold. The precharge's is from ``signoff run signoff/precharge.toml``
after its testbench gained the sense latch's input and wire on RBL (commit fa1bb7b); run K gave
0.351 ns without them. The read current is a steady state, so a capacitance-only
extraction cannot move it and the row catches device errors only. The precharge and write
driver benches load their bitlines with the drawn cells' extracted wire (kit MIM capacitors)
and 15 or 16 off access devices.

The sense latch misses its row, which stays in signoff/pending. Its first drawing captured in
514.2 ps at ss_cold, 1.7 times its schematic, and the second, with the latch's devices on
shared diffusion and HOLD, HOLD_B and LE_B on Metal1 and poly, in 403.4 ps, 1.35 times its
schematic at every corner. HOLD_B still carries 2.12 fF of wire. In the macro the copy of the
capture path in the timing control carries the drawn latch's wire on the same nodes, so the LE
pulse grows with the drawn capture time.

A planted fault in the bit cell (tests/faults/bitcell_read_wordline.patch, the read gates'
landing dropped onto WWL) is caught by LVS.

Extracted loads
---------------

The assemblies in macro/ carried estimated wire, Metal2 at 0.17 fF/um over a 4.8 by 3.0 um cell.
The table compares it with the wire capacitance that the drawn blocks carry (the sum of the
extracted capacitors on the net, junctions excluded), over one column or one row of 16 cells.

=====  =============  =========================================================  ==============
Net    Estimate (fF)  Drawn                                                      Extracted (fF)
=====  =============  =========================================================  ==============
RBL    8.16           16 cells (1.011 each), precharge 0.935, sense latch 1.265  18.38
WBL    8.16           16 cells (0.778 each), write driver 0.943                  13.39
WBLB   8.16           16 cells (0.859 each), write driver 0.945                  14.69
RWL    13.06          16 cells (1.407 each)                                      22.51
WWL    13.06          16 cells (1.754 each)                                      28.06
PRE_B  13.87          16 precharges (0.895 each)                                 14.32
LE     13.12          16 sense latches (1.574 each)                              25.18
WEN    13.06          16 write drivers (1.462 each)                              23.39
=====  =============  =========================================================  ==============

Every drawn net is heavier than its estimate, the bitlines by 1.6 to 2.3 times. The assemblies
lost these estimates. The column testbench and the model's path testbench carry the 15 absent
cells of the measured row whole, and stand the absent precharges, latches and write drivers in
with their gates and one drawn block's wire each. The loads that remain estimates are the wires that no script draws yet: SEN, DWL_FAR,
RD_EN and WR_EN across or along the array (13.06 fF and 10.88 fF), LE's series resistance and its
return to LE_FAR (192 ohm, 13.06 fF), and the short wires from the control to the first column,
which are not counted.

The heavier read bitline lowered the low read margin at sf_cold from 351.8 to 223.2 mV
(column testbench of that time, with two wordline drivers, nominal devices), so the replica's bitline load went from three to five
off devices of 20 um, which brought it to 360.3 mV (design notes, "Read margin with drawn
bitlines").

Area
----

The area is reported and binds nothing.

===============================================  ==============
Part                                             Area (um2)
===============================================  ==============
Bit cell                                         19.2
Array, 16 by 16 cells (76.8 by 64.0 um)          4,915
Data column with its periphery (4.8 by 105.35)   506
16 data columns                                  8,091
Replica column (109.9 by 97.4 um)                10,708
===============================================  ==============

The row decoder, the wordline drivers, the transition detector, the enable register, the timing
control and the power-on circuit are not drawn, nor is the wiring between the blocks, so the
macro's area is not known yet. The replica column is larger than the array, most of it the
empty corner between its dummy row and its stack columns.
