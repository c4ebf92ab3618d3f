Sense latch capture in both directions
======================================

Each column's sense latch copies SO_B into HOLD through a transmission gate while LE is high,
and a clocked keeper holds HOLD once LE falls. The two directions of a capture are not alike.
When HOLD falls, the gate's NMOS pulls it down as soon as LE rises. When HOLD rises, the NMOS
passes only VDD minus a threshold, so HOLD reaches the trip point of its inverter only through
the gate's PMOS, which waits for the latch's own LE_B to fall. The LE pulse from the timing
control is about 0.4 ns wide at the far latch at ss_cold, and the latch must flip within it in
both directions.

Testbench
---------

benches/latch_capture.sp drives the far latch of the LE wire with three pulses. The bitline is
high for the first, low for the second and high again for the third, so HOLD_B rises on the
second pulse and falls on the third. The deck prints both capture times from LE at the far
latch to HOLD_B at half the supply, and the worse of the two:

=================== ==================================
Figure              Meaning
=================== ==================================
``capture_rise_ps`` HOLD falls, HOLD_B rises
``capture_fall_ps`` HOLD rises, HOLD_B falls
``capture_ps``      the worse of the two
``wire_ps``         LE from the near to the far latch
=================== ==================================

Before the change the deck timed only HOLD_B rising, and the pulse width was set from it.

Slow capture of a rising HOLD
-----------------------------

With both directions timed, HOLD_B falling was the slower one at every corner, and at ss_cold
its mean plus four sigma was 446 ps, 52 ps more than the pulse (``signoff sim`` of the latch
bench, 30 samples, schematic, run ``lc_before``).

- Cause: LE_B fell 164 ps after LE at the far latch (rerun of the bench deck, ss_cold, nominal
  devices), and until then HOLD rose only through the NMOS, to about 0.2 V. The HOLD inverter's
  PMOS was twice its NMOS, so its trip point sat above half the supply, and HOLD_B fell a further
  110 ps after HOLD had passed 0.6 V.
- Fix: the HOLD inverter's trip point is moved below half the supply, LE_B is pulled down
  harder, and the gate's PMOS is wider. The NMOS devices on LE, LE_B and HOLD are 0.2 um long,
  because in this kit an NMOS of 0.2 um drives more than one of 0.13 um of the same width (see
  "NMOS drive against channel length" in design_notes.rst), and the longer gate also matches
  better. The keeper's state devices are 0.25 um long instead of 0.5 um, and the output stage's
  PMOS is halved, to take load off HOLD_B. The LE_B inverter's PMOS is at minimum width,
  because a late LE_B rise at the end of the pulse only keeps the gate's PMOS passing the word
  already captured.

================ ================ ================
Device           Before (um)      After (um)
================ ================ ================
XPE              0.3 / 0.13       0.15 / 0.13
XNE              0.3 / 0.13       0.3 / 0.2
XNT              0.6 / 0.13       0.45 / 0.2
XPT              0.6 / 0.13       0.9 / 0.13
XPI              0.6 / 0.13       0.45 / 0.13
XNI              0.3 / 0.13       0.45 / 0.2
XPF1, XNF1       0.15 / 0.5       0.15 / 0.25
XPQ              0.3 / 0.13       0.15 / 0.13
================ ================ ================

The gate area on LE grows by 8% a latch (0.176 to 0.189 um2), and the absent latches of the
column testbench and the LE load of the power-up testbench follow it. The idle current of one
latch at tt is 248 and 263 pA for the two stored states after the change and 243 and 263 pA
before (standalone DC deck, nominal devices, schematic, not kept in the repository).

Capture times
-------------

``signoff sim`` of the latch bench, 30 samples at each corner, schematic, with the old sizes
and with the new ones. Each entry is the mean, sigma and worst in ps.

========= ================= ================= ================= =================
Corner    Rise, before      Fall, before      Rise, after       Fall, after
========= ================= ================= ================= =================
ss_cold   275.0, 11.2, 301  375.3, 17.7, 412  268.9, 8.5, 287   292.2, 9.9, 316
sf_cold   189.4, 7.2, 206   265.1, 12.3, 289  184.4, 5.4, 197   205.2, 6.8, 220
fs_hot    156.6, 5.2, 170   204.4, 7.9, 219   165.7, 4.3, 177   169.5, 5.2, 180
tt        80.3, 1.9, 86     111.1, 3.4, 116   86.9, 1.6, 92     94.7, 2.6, 99
ff_hot    51.6, 1.1, 55     74.2, 2.1, 77     62.5, 1.1, 66     66.5, 1.6, 70
========= ================= ================= ================= =================

The worse direction's mean plus four sigma at ss_cold fell from 446 to 332 ps, which leaves
62 ps of the 0.394 ns pulse given in design_notes.rst. HOLD_B rising got 5 to 6 ps faster at
the cold corners and 7 to 11 ps slower at tt, fs_hot and ff_hot, where the pulse is wider than
the capture by more.

Column testbench
----------------

With the new sizes, 30 samples of the column testbench at ss_cold latched every word, with a
low read margin of 256 to 402 mV and a high one of 499 to 529 mV (``signoff sim`` of the column
bench, schematic, extracted replica). At sf_cold the 30 samples also latched every word, with
a low read margin of 169 to 359 mV and a high one of 457 to 485 mV. At tt (nominal devices) the
low and high margins are 525.5 and 580.0 mV, and the energy run at tt gives 1.758 pJ an access
with no data, wordline, ACK or bit errors (``signoff sim`` of the energy bench, schematic).

The column's own LE pulse and capture times at the far latch, from LE at half the supply to
HOLD_B at half the supply, were read from reruns of the column deck with extra measures
(schematic, extracted replica, sample 1 at the cold corners and nominal devices at the others):

========= ========== ============== ==============
Corner    Pulse (ps) HOLD_B falling HOLD_B rising
========= ========== ============== ==============
ss_cold   416        275 (372)      228 (227)
sf_cold   312        201            162
fs_hot    243        165            147
tt        129        92             78
ff_hot    188        126            110
========= ========== ============== ==============

Figures in parentheses are with the old sizes. The column's LE edge is faster than the
testbench's at the cold corners, so its capture times there are shorter. At ff_hot they are
about twice the testbench's, probably because the 15 discharging cells pull the high bitline
down at 125 C and SO_B does not reach the supply, which the testbench with its ideal bitline
does not show.

Four reads that never started
-----------------------------

In a 300-sample column run at ss_cold, samples 67, 96, 209 and 231 left Q high after the read
of a stored 0, with a high read margin of 498 to 512 mV. We reran them by hand from a copy of
a run folder of the column testbench, with ``.option seed`` set to the sample number, which is
the mapping that ``signoff sim`` uses. The draws fail in the same way before and after the latch
change, and on the tree before the new power-on cell, so the latch is not their cause.

- Cause: in these draws no read starts. RWEN rises for the three writes and never for the
  three reads, and the SEN edges that the testbench measures as reads are those of the next
  writes (156.5 ns instead of 138.3 ns for the read of a stored 0). Q powered up high in these
  draws, so only the read of a stored 0 counts as an error. On the rising RE edge of
  the first read, ATD peaks at 0.69 V and stays above half the supply for 0.57 ns in sample 67,
  against 0.95 V and 0.91 ns in sample 1, and the enable register's idle node falls only to
  0.58 V, so the register does not set (reruns of the column deck with extra measures,
  schematic, extracted replica, old latch sizes).
- Status: not fixed here. The runt ATD pulse is in the read-enable edge path of the transition
  detector and the enable register. With the new latch, samples 96 and 209 still start no read.
  Sample 67 starts none either and now powers Q up low, so two reads count as errors. Sample 231
  starts the read of the stored 0 and latches it (Q at 4 nV), but not the last read, so it still
  gives ``latch_errors = 1``.

Still open
----------

- The pulse width was left as it is. The copy of the capture path in the timing control
  (``tc_capture``) still has the old sizes of XNT, XPT, XPI and XNI, so it no longer copies the
  latch device for device.
- The latch testbench drives LE from a kit inv_4 behind an inv_1 and the bitline at full
  levels, so its edge at the far latch is slower than the timing control's at the cold corners,
  and it does not show the drooping high bitline at ff_hot.
