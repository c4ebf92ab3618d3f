CPU time of each testbench
==========================

The table is from CI run H, the last whole CI run (``bash .ci/run`` in a fresh clone with an empty
HOME, 2026-12-23, commit ad7e203), written by ``python3 -m hohvik.cpu_time build/signoff/hohvik``.
Each ngspice run is one single-threaded process, and signoff ran eight at a time, so the time from
a run's deck (or a command's command line) to its last log line stands for its CPU time. The
model bench runs its block decks, Icarus and the column deck one after another, and the flow
bench runs OpenROAD on 2 cores, so its CPU time is up to twice the figure. ``time`` gave 341.4
CPU-minutes (339.5 user and 1.9 system) for the whole of .ci/run and 51.7 minutes of wall time
on 8 cores. Both configurations ended SIGNOFF PASS.

========== ====== ================= ================= ==========
Testbench  Runs   Mean per run (s)  Longest run (s)   Sum (min)
========== ====== ================= ================= ==========
bist       1      0.4               0.4               0.0
column     150    37.4              53.7              93.6
energy     1      292.4             292.4             4.9
flow       1      73.0              73.0              1.2
macro      11     1023.6            1118.6            187.7
model      2      78.4              83.6              2.6
powerup    300    8.3               17.1              41.6
snm        250    0.5               0.6               1.9
write      250    0.7               0.8               2.8
all        966                                        336.3
========== ====== ================= ================= ==========

The three planted faults of signoff/hohvik.toml took 94 s more, and the replica configuration
under a minute. Against CI run G (575.2 CPU-minutes) the macro runs fell from 297.3 to 187.7
minutes (KLU and a recovery path of three stages), and the column runs from 219.1 to 93.6 (five
operations from an operating point, trip point from a DC sweep). The power-up runs rose from
33.1 to 41.6 minutes with the step limit over the slow ramp.

The budget is 200 CPU-minutes for the whole sign-off, and run H is 1.7 times over it. The
eleven macro runs alone take 188 minutes, so the budget cannot close while each of the ten locked
macro runs writes and reads all 16 words of both patterns at its corner (pending: ci_cost).
