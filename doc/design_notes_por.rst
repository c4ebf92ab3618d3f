Power-on release level
----------------------

On a 10 us supply ramp the first power-on cell released POR at 0.17 V at ff_hot, 0.24 V at
fs_hot and 0.36 V at tt, below where the control logic switches cleanly. At those corners the
enable register came up idle only through the SEN-level reset in the timing control. The same
cell held POR to 0.65 V at ss_cold.

- Cause: below about 0.4 V every device of the one-diode-drop detector is in subthreshold, so
  its output was set by the ratio of the diode's current to the leak device's off current, not by
  a threshold. That ratio moves by decades between the cold and the hot corners. The ramp delay
  beside it only holds POR on a fast ramp.
- Fix: POR is released by a comparator between an sg13_hv_nmos with the full supply as gate
  drive and an sg13_lv_nmos with half of it, taken from a divider of two equal lv NMOS diodes
  and copied to the sense node by a PMOS mirror. The hv device is used only for its threshold.
  At 100 nA per square the hv NMOS needs 0.372 to 0.382 V more gate drive than the lv one at all
  five corners (standalone deck, nominal devices, not kept in the repository), so the comparator trips
  where the supply is near twice that difference, and at any lower supply the lv side wins by a
  margin that grows exponentially. The hv device's W/L is 3.3 times the lv side's, which centres
  the release near 0.7 V. The ramp delay is gone.
- The divider is supplied from its own inverter only while POR is asserted. At the release its
  tap is grounded and the mirror is switched off, so the cell draws only leakage once the supply
  is up, and the release snaps through positive feedback. On the 10 us ramp the cell draws up to
  0.7 uA at tt and 4.1 uA at ff_hot before the release (standalone deck, nominal devices).
- Two small parts hold POR asserted at low supply on a ramp. A PMOS gate capacitance couples the
  sense node to the supply, which the cold corners need while they ramp through 0.5 V (without it
  ss_cold released at 0.62 V), and the first inverter has a low trip point.
- The comparator is hysteretic, so a falling supply does not assert POR again at the release
  level. An lv NMOS at zero gate drive on the sense node leaks past the hv NMOS below about 0.3 V,
  and on a supply falling in 1 ms POR is asserted again at 0.25 V at tt, 0.35 V at ff_hot and
  0.34 V at fs_hot, but not at the cold corners. The first cell was asserted again at 0.11,
  0.16 and 0.18 V on the same fall, and not at the cold corners either (standalone deck, nominal
  devices).

The powerup deck now prints ``por_release_v``, the supply at which POR last falls through half
the supply. The table gives the figures of ``signoff sim signoff/hohvik.toml powerup --corner C
--samples 30 -j 2`` at each corner (schematic, 30 mismatch samples, both ramps). The 40 ns ramp
ends at 40 ns, and a negative time means POR was released while the supply was still rising.
Every one of the 300 runs gave ``settle_ns`` of 0.005 ns or less.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release on the 10 us ramp
     - Release after the 40 ns ramp
     - idle_na, 10 us ramp
   * - tt
     - 0.668 to 0.743 V
     - -10.3 to -9.4 ns
     - 5.41 to 5.87 nA
   * - ss_cold
     - 0.687 to 0.749 V
     - 2.7 to 4.4 ns
     - 0.24 nA
   * - ff_hot
     - 0.622 to 0.702 V
     - -16.1 to -14.7 ns
     - 976 to 1125 nA
   * - sf_cold
     - 0.685 to 0.754 V
     - -0.1 to 1.2 ns
     - 0.66 to 0.68 nA
   * - fs_hot
     - 0.612 to 0.690 V
     - -5.8 to -4.3 ns
     - 164 to 209 nA

``idle_na`` is the whole control path's current. On mismatch sample 1 it fell from 1091 to
1059 nA at ff_hot (10 us ramp) and from 20.6 to 6.7 nA at tt (40 ns ramp) with the new cell, by
hand reruns of the same run folders with each cell. The cell alone draws 0.26 to 0.36 nA at tt
and 55 to 78 nA at ff_hot once the supply is up (standalone deck, 30 seeds of its own).

A powerup run takes 2,794 Newton iterations at tt on the 10 us ramp, against 2,469 with the first
cell. The five ``signoff sim`` calls above took 37 CPU-minutes for the 300 runs (about 7.4
CPU-seconds a run) with every core of the machine busy.
