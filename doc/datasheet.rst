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
others, and name the run that made them. The tables below are from CI run M (``bash .ci/run`` in
a fresh clone with an empty HOME, commit dd3b1f1, 2026-12-24). signoff/hohvik.toml ended
SIGNOFF OPEN there. Every locked row is met, read_margin_low_sigma is missed at ff_hot, fs_hot
and sf_cold, and the planted bit-cell fault is open, since its schematic patch no longer
reaches the drawn cell (signoff/pending). Model figures come from the real-number model (doc/model.rst) with its parameters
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

   "tt", "1.616 ns", "3.936 ns", "8 ns", "CI run M, macro"
   "ss_cold", "5.013 ns", "11.466 ns", "18 ns", "CI run M, macro"
   "ff_hot", "1.266 ns", "3.116 ns", "6 ns", "CI run M, macro"
   "sf_cold", "3.548 ns", "8.302 ns", "18 ns", "CI run M, macro"
   "fs_hot", "3.137 ns", "7.644 ns", "18 ns", "CI run M, macro"
   "tt, 0.9 V", "3.297 ns", "7.909 ns", "18 ns", "CI run M, macro (stretch row)"

The specification's limit is 8 ns at 0.9 V, slow and cold. The cycle at each supply is 1 ns of
setup and hold around WE plus 1.25 times the longest start to ACK at the slowest corner of that
supply (13.06 ns at ss_cold, 4.87 ns at tt and 3.98 ns at ff_hot), measured with the macro
testbench before the LE pulse was added. ACK is now earlier than those figures.

.. csv-table::
   :header: "Figure", "Value", "Source"

   "Setup of A and D before WE rises", "0.5 ns", "applied by the macro and column testbenches, which meet every row with it; not characterised for a minimum"
   "Hold of A and D after WE falls", "0.5 ns", "as applied, as above"
   "Address skew absorbed by a read", "0.28 ns", "transition pulse at ff_hot, benches/address_pulse.sp on the circuits of CI run H, nominal devices, schematic; no row runs it in CI, and the drawn blocks, which do not load the detector or the decoder, were not put in it. The skew read of make sweeps at 0.25 ns read the final word (schematic column)"
   "Power-on release", "0.60 to 0.76 V", "powerup testbench, 10 us ramp, every corner and 30 samples, CI run M, control path schematic with the extracted replica"
   "Control path idle after 90% of the supply", "8.33 ns", "powerup testbench, worst of 300 runs (40 ns and 10 us ramps), CI run M, as above"

Margins and power
-----------------

.. csv-table::
   :header: "Figure", "Limit", "Worst", "Where and source"

   "Read margin, discharging bitline", "150 mV", "156.6 mV", "ff_hot sample 28, column testbench, 30 samples at each corner, CI run M, drawn blocks"
   "Read margin, high bitline", "150 mV", "444.5 mV", "fs_hot sample 20, column testbench, as above"
   "Hold SNM at 0.9 V", "150 mV", "297.2 mV", "ff_hot vdd=0.9 sample 29, snm testbench, 50 samples at each corner, CI run M, schematic storage halves (a DC figure)"
   "Write margin at 0.9 V", "100 mV", "211.6 mV", "sf_cold vdd=0.9 sample 24, write testbench, 50 samples at each corner, CI run M, extracted bit cell"
   "Standby current", "0.5 uA", "0.089 uA", "tt, macro testbench, CI run M, drawn blocks"
   "Standby current, hot (stretch row)", "15 uA", "9.88 uA", "ff_hot, macro testbench, CI run M, drawn blocks"
   "Access energy", "2.5 pJ", "2.087 pJ", "tt, energy testbench, every word and ACK checked, CI run M, drawn blocks"

The read_margin_low_sigma row asks for the low margin's mean to stand four sigma of its spread
above 150 mV. Over the 30 samples of each corner in CI run M (column testbench, drawn blocks) it
does at tt and ss_cold, and not at ff_hot, fs_hot and sf_cold, where the row is missed
(signoff/pending). The testbench's trip fixture lowers the low margin by 19 to 29 mV against
the same column without it (nominal devices, doc/design_notes.rst). At ff, 0.9 V and 125 C,
which no row runs, one of 30 samples reads 132.6 mV, under the 150 mV limit (mean 206.4 mV,
sigma 29.6 mV, ``signoff sim`` of the column bench at commit a3d4dfe).

.. csv-table::
   :header: "Corner", "Low margin, mean", "Sigma", "Worst", "(Mean - 150 mV)/sigma", "Far latch slack, mean", "Sigma", "Thinnest"

   "tt", "298.0 mV", "32.3 mV", "216.0 mV", "4.6", "36.3 ps", "3.7 ps", "27.9 ps"
   "ss_cold", "329.2 mV", "35.4 mV", "247.6 mV", "5.1", "132.4 ps", "16.2 ps", "87.8 ps"
   "ff_hot", "228.9 mV", "30.8 mV", "156.6 mV", "2.6", "24.9 ps", "2.8 ps", "19.7 ps"
   "sf_cold", "298.8 mV", "43.1 mV", "203.2 mV", "3.5", "115.7 ps", "12.3 ps", "80.4 ps"
   "fs_hot", "245.2 mV", "29.7 mV", "170.9 mV", "3.2", "78.6 ps", "8.2 ps", "57.4 ps"

Model
-----

The model testbench (``model``) measures each stage on its block at the corner, writes the
parameters, and runs one write and one read in Icarus and on the column testbench (CI run M,
drawn blocks). Its reads start on RE, so its access is shorter than the
macro's, whose reads start on an address change. The stages, margins and standby are from the
block runs (the drawn blocks extracted), and the rows marked model from the model in Icarus.

.. csv-table::
   :header: "Figure", "tt", "ss_cold", "Unit"

   "Read access, model", "1.623", "4.860", "ns"
   "Read access, transistors (column testbench)", "1.614", "5.117", "ns"
   "Model against transistors (model_agreement, at most 15 %)", "0.58", "5.03", "%"
   "Read access with TMARGIN high, model", "1.481", "4.221", "ns"
   "T_DETECT, start edge to ATD", "0.147", "0.473", "ns"
   "T_PULSE, transition pulse", "0.469", "0.968", "ns"
   "T_WORDLINE, pulse end to DWL_EN", "0.164", "0.478", "ns"
   "Pulse end to RWL (off the timed path)", "0.404", "1.183", "ns"
   "T_REPLICA, DWL_EN to SEN", "0.499", "1.935", "ns"
   "T_REPLICA with TMARGIN high", "0.357", "1.296", "ns"
   "T_LATCH, SEN to LE at the far latch", "0.116", "0.323", "ns"
   "T_OUTPUT, LE to Q", "0.227", "0.683", "ns"
   "T_READ_ACK, read start to ACK (block testbenches)", "4.027", "11.441", "ns"
   "T_WRITE_ACK, write start to ACK (block testbenches)", "3.621", "10.341", "ns"
   "Read start to ACK, transistors (column testbench)", "4.000", "11.732", "ns"
   "Write start to ACK, transistors (column testbench)", "3.732", "11.111", "ns"
   "Low margin, nominal devices", "299.8", "329.9", "mV"
   "Low margin with TMARGIN high, nominal devices", "-180.5", "-102.2", "mV"
   "High margin, nominal devices", "554.9", "510.9", "mV"
   "Hold SNM at 0.9 V, nominal devices", "382.2", "414.1", "mV"
   "Write margin at 0.9 V, nominal devices", "320.1", "251.3", "mV"
   "Standby, sum of the blocks", "0.076", "0.023", "uA"

With TMARGIN high a nominal discharging bitline is still above the trip point when SEN rises
(the negative margins above), and the word is read right only because the latch stays open
until LE falls. The TMARGIN screen has not been rerun on the drawn column (signoff/pending).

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
CI run M, and the layout pictures by ``layout/picture.py`` (``make picture``). The butterfly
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
