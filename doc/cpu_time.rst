CPU time of each testbench
==========================

The table is from CI run I, the last whole CI run (``bash .ci/run`` in a fresh clone with an empty
HOME, 2026-12-23, commit d7baa4c), written by ``python3 -m hohvik.cpu_time build/signoff/hohvik``.
Each ngspice run is one single-threaded process, and signoff ran eight at a time, so the time from
a run's deck (or a command's command line) to its last log line stands for its CPU time. The
model bench runs its block decks, Icarus and the column deck one after another, and the flow
bench runs OpenROAD on 2 cores, so its CPU time is up to twice the figure. ``time`` gave 482.0
CPU-minutes (479.2 user and 2.9 system) for the whole of .ci/run and 73.3 minutes of wall time
on 8 cores. Both configurations ended SIGNOFF PASS.

========== ====== ================= ================= ==========
Testbench  Runs   Mean per run (s)  Longest run (s)   Sum (min)
========== ====== ================= ================= ==========
bist       1      0.7               0.7               0.0
column     150    60.3              86.8              150.8
energy     1      424.2             424.2             7.1
flow       1      103.7             103.7             1.7
macro      11     1366.2            1470.1            250.5
model      2      122.9             126.4             4.1
powerup    300    13.0              29.1              64.9
snm        250    0.7               0.9               3.1
write      250    1.2               1.4               4.8
all        966                                        486.9
========== ====== ================= ================= ==========

Against CI run H (commit ad7e203, 341.4 CPU-minutes by ``time``, 51.7 minutes of wall time) every
testbench took 1.3 to 1.6 times as long, the unchanged ones too: the macro runs 1366 s against
1024 s, the energy run 424 s against 292 s, the power-up runs 13.0 s against 8.3 s, with the
same decks, circuits and figures. The machine itself ran slower: the nominal tt column run
(``signoff sim signoff/hohvik.toml column --corner tt --samples 0``, the same deck) took 39.9 s of
user time at 17:12 and 50.3 s at 18:47 on an otherwise idle machine. For the first 31 minutes
of run I five hand reruns of the column deck ran beside it at nice 10. The only change to a
testbench between the two runs is the column deck's trip-point sweep (no nodesets, and a
transient operating point as the last fallback, which no draw of run I used); its runs rose
1.61 times against the macro's 1.33, so part of that rise may be its own and was not measured
apart. Run H's table (macro 187.7, column 93.6, power-up 41.6, energy 4.9, write 2.8, model 2.6,
SNM 1.9, flow 1.2 minutes) stands as the measure on a quieter machine.

In run H the three planted faults of signoff/hohvik.toml took 94 s more, and the replica
configuration under a minute. Against CI run G (575.2 CPU-minutes) the macro runs fell from 297.3 to 187.7
minutes (KLU and a recovery path of three stages), and the column runs from 219.1 to 93.6 (five
operations from an operating point, trip point from a DC sweep). The power-up runs rose from
33.1 to 41.6 minutes with the step limit over the slow ramp.

The budget is 200 CPU-minutes for the whole sign-off; run H is 1.7 times over it and run I 2.4
times. The eleven macro runs alone take 188 minutes (run H; 250.5 in run I), so the budget cannot close while each of the ten locked
macro runs writes and reads all 16 words of both patterns at its corner (pending: ci_cost).
