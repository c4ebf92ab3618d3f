CPU time of each testbench
==========================

The table is from CI run C (``bash .ci/run`` in a fresh clone with an empty HOME, 2026-12-22),
written by ``python3 -m hohvik.cpu_time build/signoff/hohvik``. Each run is one single-threaded
ngspice process, and signoff ran eight at a time on eight cores, so the time from a run's deck to
its last log line stands for its CPU time. The sum over all runs, 352.3 minutes, agrees with the
356.8 CPU-minutes (user and system) that ``time`` gave for the whole of .ci/run.

========== ====== ================= ================= ==========
Testbench  Runs   Mean per run (s)  Longest run (s)   Sum (min)
========== ====== ================= ================= ==========
column     150    66.5              91.5              166.2
energy     1      423.9             423.9             7.1
macro      11     645.3             890.1             118.3
powerup    300    10.8              23.0              54.1
snm        250    0.6               0.9               2.4
write      250    1.0               1.4               4.2
all        962                                        352.3
========== ====== ================= ================= ==========

Run C stopped after the hohvik configuration, because its verdict was FAIL, so the replica
configuration (DRC, LVS, extraction, five replica runs and the layout fault, 1.7 CPU-minutes
in a separate ``signoff run signoff/replica.toml``) and its share are not in the sum. The planted
bitcell fault reran the write bench in a copy (42 s of wall time). Three macro runs stopped early
with "timestep too small", so a whole macro sign-off costs somewhat more than the table shows.

The budget is 200 CPU-minutes for the whole sign-off, and run C is 78% over it. The column runs
cost 66.5 s each against the 20 s budgeted, because ``chgtol=1e-15`` (needed for every run to
finish) takes 1.7 times the iterations and the column testbench now carries the LE load of the
array. The power-up row adds 54 minutes that the plan did not budget.
