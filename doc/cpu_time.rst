CPU time of each testbench
==========================

The table is from CI run D, the last whole CI run (``bash .ci/run`` in a fresh clone with an empty
HOME, 2026-12-22, commit c8d3414), written by
``python3 -m hohvik.cpu_time build/signoff/hohvik build/signoff/replica``. Each run is one
single-threaded ngspice process, and signoff ran eight at a time, so the time from a run's deck to
its last log line stands for its CPU time. ``time`` gave 329.8 CPU-minutes (user and system) for
the whole of .ci/run and 47.3 minutes of wall time on 8 cores. The table's sum is 4% higher,
because ``make sweeps`` ran on two more cores during run D. Run C, the CI run before it with the
same netlists, had no such load and gave 356.8 CPU-minutes by ``time`` for the hohvik
configuration alone, with a table sum of 352.3 minutes.

========== ====== ================= ================= ==========
Testbench  Runs   Mean per run (s)  Longest run (s)   Sum (min)
========== ====== ================= ================= ==========
column     150    64.6              89.0              161.4
energy     1      389.3             389.3             6.5
macro      11     645.7             922.2             118.4
powerup    300    10.2              20.4              50.9
snm        250    0.5               0.8               2.2
write      250    0.8               1.3               3.4
replica    5      18.6              20.8              1.5
all        967                                        344.3
========== ====== ================= ================= ==========

The planted bitcell fault reran the write bench in a copy (40 s of wall time), and the replica
configuration's DRC, LVS, extraction and layout fault took about 15 s more. Three macro runs
stopped early with "timestep too small", so a whole macro sign-off costs somewhat more than the
table shows.

The budget is 200 CPU-minutes for the whole sign-off, and run D is 65% over it. The column runs
cost 64.6 s each against the 20 s budgeted, because ``chgtol=1e-15`` (needed for every run to
finish) takes 1.7 times the iterations and the column testbench now carries the LE load of the
array. The power-up row adds 51 minutes that the plan did not budget.
