Hohvik datasheet
================

Hohvik is a 256-bit asynchronous SRAM macro in IHP SG13G2, 16 words of 16 bits, for an
automotive body controller. Each bit is a 10T cell with a decoupled single-ended read port. An
operation starts on an input edge, is timed by a replica bitline and ends by itself, so the
macro has no clock, and ACK toggles once at the end of every read and write. It works from
0.9 V to 1.32 V and from -40 C to 125 C on the kit's sg13_lv devices. A March C- sequencer
(doc/bist.rst) tests it through its own ports.

Figures from transistor simulation come from the capacitance extraction of the drawn blocks
(bit cell, precharge, sense latch, write driver and replica column) and the schematics of the
others, and name the run that made them. The tables below are from CI run K (``bash .ci/run`` in
a fresh clone with an empty HOME, commit 9aff83f, 2026-12-23). signoff/hohvik.toml ended
SIGNOFF OPEN there, with every row met and the planted bit-cell fault open, since its schematic
patch no longer reaches the drawn cell (signoff/pending). Model figures come from the real-number model (doc/model.rst) with its parameters
from block simulations at the same corner.

Ports
-----

========== ========= ====================================================================
Port       Direction Function
========== ========= ====================================================================
A[3:0]     in        Word address
D[15:0]    in        Write data
Q[15:0]    out       Latched read word, held until the next read completes
RE         in        Read enable. A rising edge, or an address change while RE is high
                     and WE is low, starts a read
WE         in        Write enable. A rising edge starts a write, and WE high blocks reads
TMARGIN    in        Static test pin. High adds 3 replica stacks, so SEN comes early
ACK        out       Toggles once at the end of every read and write
VDD, VSS   supply    0.9 V to 1.32 V
========== ========= ====================================================================

Port rules
----------

- A and D are set up before WE rises and held while WE is high, and WE stays high until ACK
  toggles.
- RE is low before A changes for a write and until WE falls. Otherwise the address change
  starts a read that the write then cuts short.
- A new operation starts only after ACK has toggled for the previous one. An earlier start may
  be lost.
- ACK's level after power-up is arbitrary, and ACK can toggle while the supply ramps. A
  controller that waits for ACK samples its level before the first operation.
- The first operation starts at least 35 ns after the supply is up.
- TMARGIN is static. Margins are specified with TMARGIN low.

Read timing
-----------

A read started by RE. Address bits that change within one transition pulse give one read of
the final address.

::

   A      ==X=========================================================X===
   RE     __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   ATD    ____/‾‾‾‾‾‾‾\___________________________________________________
   RWL    ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________
   RBL    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾  (replica)
   SEN    _____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________
   LE     ______________________/‾‾\______________________________________
   Q      ========================X=======================================
   ACK    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
            |<------ read access ------->|
            |<----------------- start to ACK ------------------->|

Write timing
------------

A write started by WE. LE stays low, so Q keeps the last word read.

::

   A, D   ==X=========================================================X===
   WE     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   ATD    ______/‾‾‾‾‾‾‾\_________________________________________________
   WWL    ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________
   SEN    _______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
   ACK    ______________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
          |setup|<---------------- start to ACK --------->|         |hold|

Timing
------

Read access is from the start edge at the pin to Q at half the supply, the worse of the two
data patterns, from the macro testbench (``macro``) with kit drivers on every input.

.. csv-table::
   :header: "Corner", "Read access", "Start to ACK", "Cycle used (start to start)", "Source"

   "tt", "1.616 ns", "3.936 ns", "8 ns", "CI run K, macro"
   "ss_cold", "5.013 ns", "11.466 ns", "18 ns", "CI run K, macro"
   "ff_hot", "1.266 ns", "3.116 ns", "6 ns", "CI run K, macro"
   "sf_cold", "3.548 ns", "8.302 ns", "18 ns", "CI run K, macro"
   "fs_hot", "3.137 ns", "7.644 ns", "18 ns", "CI run K, macro"
   "tt, 0.9 V", "3.297 ns", "7.909 ns", "18 ns", "CI run K, macro (stretch row)"

The specification's limit is 8 ns at 0.9 V, slow and cold. The cycle at each supply is 1 ns of
setup and hold around WE plus 1.25 times the longest start to ACK at the slowest corner of that
supply (13.06 ns at ss_cold, 4.87 ns at tt and 3.98 ns at ff_hot), measured with the macro
testbench before the LE pulse was added. ACK is now earlier than those figures.

.. csv-table::
   :header: "Figure", "Value", "Source"

   "Setup of A and D before WE rises", "0.5 ns", "applied by the macro and column testbenches, which meet every row with it; not characterised for a minimum"
   "Hold of A and D after WE falls", "0.5 ns", "as applied, as above"
   "Address skew absorbed by a read", "0.28 ns", "transition pulse at ff_hot, benches/address_pulse.sp on the circuits of CI run H, nominal devices, schematic; no row runs it in CI, and the drawn blocks, which do not load the detector or the decoder, were not put in it. The skew read of make sweeps at 0.25 ns read the final word (schematic column)"
   "Power-on release", "0.60 to 0.76 V", "powerup testbench, 10 us ramp, every corner and 30 samples, CI run K, control path schematic with the extracted replica"
   "Control path idle after 90% of the supply", "8.33 ns", "powerup testbench, worst of 300 runs (40 ns and 10 us ramps), CI run K, as above"

Margins and power
-----------------

.. csv-table::
   :header: "Figure", "Limit", "Worst", "Where and source"

   "Read margin, discharging bitline", "150 mV", "255.7 mV", "sf_cold sample 7, column testbench, 30 samples at each corner, CI run K, drawn blocks"
   "Read margin, high bitline", "150 mV", "440.5 mV", "fs_hot sample 5, column testbench, as above"
   "Hold SNM at 0.9 V", "150 mV", "297.2 mV", "ff_hot vdd=0.9 sample 29, snm testbench, 50 samples at each corner, CI run K, schematic storage halves (a DC figure)"
   "Write margin at 0.9 V", "100 mV", "211.6 mV", "sf_cold vdd=0.9 sample 24, write testbench, 50 samples at each corner, CI run K, extracted bit cell"
   "Standby current", "0.5 uA", "0.089 uA", "tt, macro testbench, CI run K, drawn blocks"
   "Standby current, hot (stretch row)", "15 uA", "9.88 uA", "ff_hot, macro testbench, CI run K, drawn blocks"
   "Access energy", "2.5 pJ", "2.087 pJ", "tt, energy testbench, every word and ACK checked, CI run K, drawn blocks"

The low margin is designed to four sigma of its spread above 150 mV. Over the 30 samples of each
corner in CI run K (column testbench, drawn blocks):

.. csv-table::
   :header: "Corner", "Low margin, mean", "Sigma", "Worst", "Far latch slack, mean", "Sigma", "Thinnest"

   "tt", "416.5 mV", "34.2 mV", "354.4 mV", "36.0 ps", "4.3 ps", "27.9 ps"
   "ss_cold", "360.9 mV", "25.8 mV", "294.7 mV", "130.2 ps", "20.0 ps", "92.7 ps"
   "ff_hot", "368.2 mV", "34.8 mV", "319.0 mV", "24.8 ps", "3.3 ps", "17.8 ps"
   "sf_cold", "338.9 mV", "37.9 mV", "255.7 mV", "114.1 ps", "15.1 ps", "86.1 ps"
   "fs_hot", "319.1 mV", "28.1 mV", "261.9 mV", "77.5 ps", "10.1 ps", "56.8 ps"

Model
-----

The model testbench (``model``) measures each stage on its block at the corner, writes the
parameters, and runs one write and one read in Icarus and on the column testbench (CI run K,
drawn blocks). Its reads start on RE, so its access is shorter than the
macro's, whose reads start on an address change. The stages, margins and standby are from the
block runs (the drawn blocks extracted), and the rows marked model from the model in Icarus.

.. csv-table::
   :header: "Figure", "tt", "ss_cold", "Unit"

   "Read access, model", "1.621", "4.860", "ns"
   "Read access, transistors (column testbench)", "1.613", "5.118", "ns"
   "Model against transistors (model_agreement, at most 15 %)", "0.47", "5.04", "%"
   "Read access with TMARGIN high, model", "1.479", "4.221", "ns"
   "T_DETECT, start edge to ATD", "0.147", "0.473", "ns"
   "T_PULSE, transition pulse", "0.469", "0.968", "ns"
   "T_WORDLINE, pulse end to DWL_EN", "0.160", "0.478", "ns"
   "T_REPLICA, DWL_EN to SEN", "0.502", "1.935", "ns"
   "T_REPLICA with TMARGIN high", "0.360", "1.296", "ns"
   "T_LATCH, SEN to LE at the far latch", "0.116", "0.323", "ns"
   "T_OUTPUT, LE to Q", "0.227", "0.683", "ns"
   "T_READ_ACK, read start to ACK (block testbenches)", "4.020", "11.441", "ns"
   "T_WRITE_ACK, write start to ACK (block testbenches)", "3.618", "10.341", "ns"
   "Read start to ACK, transistors (column testbench)", "3.997", "11.730", "ns"
   "Write start to ACK, transistors (column testbench)", "3.730", "11.103", "ns"
   "Low margin, nominal devices", "424.0", "370.7", "mV"
   "Low margin with TMARGIN high, nominal devices", "3.9", "6.2", "mV"
   "High margin, nominal devices", "554.3", "510.4", "mV"
   "Hold SNM at 0.9 V, nominal devices", "382.2", "414.1", "mV"
   "Write margin at 0.9 V, nominal devices", "320.1", "251.3", "mV"
   "Standby, sum of the blocks", "0.076", "0.023", "uA"

Area
----

Area is reported and never binding. The replica column covers 10,708 um2, the bit cell
19.2 um2 (4.8 by 4.0 um), the 16 by 16 array 4,915 um2 and a data column with its write
driver, precharge and sense latch 506 um2 (4.8 by 105.35 um), so 16 columns take 8,091 um2
(doc/column_layout.rst). The row decoder, the wordline drivers and the control blocks are
simulated from their schematics with estimated wire loads and have no layout, so the macro's
area is not known yet. The March C-
sequencer, placed and routed by the OpenROAD flow, has 4,139 um2 of cells on a 21,386 um2 die
(doc/bist_flow.rst).

Curves
------

The plots are drawn by ``python3 -m hohvik.plots`` (``make plots``) from the run folders of
CI run K, and the layout pictures by ``layout/picture.py`` (``make picture``). The butterfly
plot's figures did not change from CI run I, since the SNM testbench uses the schematic storage
halves.

.. figure:: butterfly_0v9.png

   Hold butterfly at tt and 0.9 V, sample 1 of the snm testbench, schematic.

.. figure:: read_ss_cold.png

   Read of a stored 1 at ss_cold, 0.9 V and -40 C, sample 1 of the column testbench, drawn
   blocks.

.. figure:: access_corners.png

   Read access at each corner (tt at 1.2 V and 27 C, ff_hot at 1.32 V and 125 C, the others at
   0.9 V), the worse of the two patterns, macro testbench, drawn blocks.

.. figure:: replica_column.png

   The replica column as drawn.

.. figure:: bitcell_tile.png

   Four bit cells as the array places them, the upper row flipped about x (doc/column_layout.rst).
