March C- sequencer flow
=======================

The March C- sequencer (``hohvik_bist`` in rtl/hohvik_bist.sv) is placed and routed on
ihp-sg13g2 with the stock OpenROAD-flow-scripts. ``make flow`` runs ``flow/run_flow.sh``, which
starts the flow in an empty build/flow, times the routed design at the slow and the fast corner,
and prints the three figures that the flow bench of signoff/hohvik.toml judges. Nothing is
written outside build/flow, and FLOW_HOME defaults to /opt/orfs/flow.

Constraints
-----------

The tester clocks the sequencer. The macro's own ACK sets the pace of every operation, so a
faster clock gains nothing, and we use 20 ns (50 MHz), which any tester channel meets.

==========================  ===============================================
Item                        Value (flow/constraint.sdc)
==========================  ===============================================
Clock                       ``clk``, 20 ns
Input and output delay      20% of the period (4 ns), every port but ``clk``
Input driver                ``sg13g2_buf_4``
Output load                 10 fF
Derate                      0.95 early and 1.05 late, on cells and nets
==========================  ===============================================

ACK is asynchronous and enters through a two-flop synchroniser, so its input delay only bounds
the path to the first flop.

Flow settings
-------------

The settings are in flow/config.mk:

- synthesis through yosys's slang front end (``SYNTH_HDL_FRONTEND = slang``)
- 30% core utilisation
- ``CORNERS = slow fast``, with the kit's 1.08 V, 125 C and 1.32 V, -40 C Liberty, and a
  0.1 ns hold margin for repair
- clock tree leaves of 8 sinks at most (the Liberty fanout limit) and a buffer distance of
  100 um
- routing tracks on the 0.48 by 0.42 um cell grid on Metal1 to Metal5 (flow/tracks.tcl) and a
  global routing layer adjustment of 0.3 (flow/fastroute.tcl)
- filler cells without decap cells
- pins on the top and bottom edges only (``PLACE_PINS_ARGS``)

Timing
------

After routing, ``flow/timing.tcl`` runs in its own openroad process for each corner, with only
that corner's Liberty loaded. It reads the routed database, the SDC and the SPEF that the flow
extracted with OpenRCX and the platform's rules, and propagates the clock. The script fails if
a connected driver has no parasitics or no path is constrained. The clock tree's dummy loads have open outputs and are
not counted. Each figure is the worst of the two corners, and the route violation count is the
detailed router's last one in 5_2_route.log.

Results
-------

The figures below are from ``flow/run_flow.sh`` at commit 93eff7c, on the routed layout with
extracted parasitics. ``signoff sim signoff/hohvik.toml flow`` at commit ca1ff7e, with pins on
every edge, passed the rows bist_setup_slack, bist_hold_slack and bist_route.

======  ===============  ==============  =====================================================
Corner  Setup (ns)       Hold (ns)       Worst hold path
======  ===============  ==============  =====================================================
slow    14.453           0.293           ``ack_sync[0]`` to ``ack_sync[1]``
fast    15.373           0.124           ``ack_sync[0]`` to ``ack_sync[1]``
======  ===============  ==============  =====================================================

The worst setup check at both corners is the recovery of ``rst_n`` at a register. No slew,
capacitance or fanout limit is broken at either corner, and ``check_setup`` is clean.

==============================  =====================================
Figure                          Value
==============================  =====================================
Detailed routing violations     0
Cells (without fill, ca1ff7e)   280, 37 of them flip-flops
Cell area                       4,139 um2 (34% of the core)
Die area                        21,386 um2
Run time                        75 s wall (2 cores)
==============================  =====================================

Notes
-----

- Synthesis keeps one register for ``d``, since all 16 bits always carry the same value, and
  recodes the six states one-hot.
- With pins on every edge, the detailed router left two violations from its 3rd iteration
  (counted from 0) to its 19th, which its reports show as Metal3 spacing between ``clk`` and
  ``VDD`` at the west edge of the die, and only its 20th and last iteration cleared them. With
  pins on the top and bottom edges it has no violation after its 3rd iteration.
- Only the stock flow and OpenSTA were run. DRC, LVS, an equivalence check and a gate-level
  simulation of the routed netlist were not.
