CPU time of each testbench
==========================

The table is from CI run F, the last whole CI run (``bash .ci/run`` in a fresh clone with an empty
HOME, 2026-12-22, commit b9095ef), written by
``python3 -m hohvik.cpu_time build/signoff/hohvik build/signoff/replica``. Each run is one
single-threaded ngspice process, and signoff ran eight at a time, so the time from a run's deck to
its last log line stands for its CPU time. ``time`` gave 454.8 CPU-minutes (user and system) for
the whole of .ci/run and 83.2 minutes of wall time on 8 cores. The table's sum is 19% higher than
that, because a column study on the same machine took one or two more cores during run F, so each
run's wall time exceeds its CPU time.

========== ====== ================= ================= ==========
Testbench  Runs   Mean per run (s)  Longest run (s)   Sum (min)
========== ====== ================= ================= ==========
column     150    76.3              98.4              190.7
energy     1      449.2             449.2             7.5
macro      11     1643.5            1708.0            301.3
powerup    300    7.0               15.5              34.8
snm        250    0.8               1.3               3.1
write      250    1.0               1.3               4.0
replica    5      15.1              15.3              1.3
all        967                                        542.7
========== ====== ================= ================= ==========

The planted bitcell fault reran the write bench in a copy (27 s), and the replica configuration's
DRC, LVS, extraction and layout fault took about 25 s more. Every run gave a figure.

The budget is 200 CPU-minutes for the whole sign-off, and run F is 2.3 times over it. The macro
runs take most of it: about 46,000 Newton iterations each at the 1 fC charge tolerance, the
loosest that keeps the read access within 1% of a tight run (doc/design_notes.rst, Whole sign-off
over its CPU budget). Run E, the CI run before the read-start fix and the power-on cell, with no
other work on the machine, took 359.7 CPU-minutes.
