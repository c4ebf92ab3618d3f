CPU time of each testbench
==========================

The tables are from CI run K, the last whole CI run (``bash .ci/run`` in a fresh clone with an
empty HOME, 2026-12-23, commit 9aff83f), written by ``python3 -m hohvik.cpu_time
build/signoff/hohvik`` and, for the drawn blocks' configurations, ``python3 -m hohvik.cpu_time
build/signoff/replica build/signoff/bitcell build/signoff/precharge build/signoff/sense_latch
build/signoff/write_driver``. Each ngspice run is one single-threaded process, and signoff ran
eight at a time, so the time from a run's deck (or a command's command line) to its last log
line stands for its CPU time. The model bench runs its block decks, Icarus and the column deck
one after another, and the flow bench runs OpenROAD on 2 cores, so its CPU time is up to twice
the figure. ``time`` gave 362.1 CPU-minutes (360.0 user and 2.1 system) for the whole of .ci/run
and 55.8 minutes of wall time on 8 cores. For its first 19 minutes a check of the planted faults
(``signoff run signoff/hohvik.toml --only faults``, stopped by its own time-out) ran beside it at
nice 10.

Macro configuration (signoff/hohvik.toml, drawn bit cell, precharge, sense latch, write driver
and replica):

========== ====== ================= ================= ==========
Testbench  Runs   Mean per run (s)  Longest run (s)   Sum (min)
========== ====== ================= ================= ==========
bist       1      0.4               0.4               0.0
column     150    43.9              100.4             109.8
energy     1      287.4             287.4             4.8
flow       1      74.1              74.1              1.2
macro      11     1086.1            1171.9            199.1
model      2      80.6              85.6              2.7
powerup    300    8.4               14.8              41.9
snm        250    0.4               0.6               1.8
write      250    0.7               0.8               2.9
all        966                                        364.3
========== ====== ================= ================= ==========

Drawn blocks' configurations (extracted layouts; DRC, LVS and extraction are not in the table
and took about 1.5 minutes together):

================== ====== ================= ================= ==========
Testbench          Runs   Mean per run (s)  Longest run (s)   Sum (min)
================== ====== ================= ================= ==========
replica            5      15.8              17.3              1.3
bitcell_read       5      0.6               0.7               0.1
precharge_restore  5      1.4               1.4               0.1
latch              5      9.6               9.8               0.8
write_drive        5      1.1               1.1               0.1
all                25                                         2.4
================== ====== ================= ================= ==========

The testbenches that the drawn blocks do not change took the same time as in CI run H (commit
ad7e203, schematic column, 341.4 CPU-minutes by ``time``, 51.7 minutes): power-up 41.9 against
41.6 minutes, energy 4.8 against 4.9, SNM 1.8 against 1.9, flow 1.2 against 1.2. So run K's
machine ran at run H's speed, and CI run I (482.0 CPU-minutes), on which every unchanged
testbench took 1.3 to 1.6 times as long, is no measure of the change. Against run H the drawn
blocks cost 199.1 against 187.7 minutes in the macro runs (6% more) and 109.8 against 93.6 in
the column runs (17% more): their extracted netlists carry coupling capacitors between the
nodes of each cell, and the column runs' longest draw (100.4 s) is one of the draws that found
its trip point through the transient fallback. The write runs took 2.9 minutes with the drawn
cell and a tighter chgtol, against 2.8 in run H. The budget of 200 CPU-minutes is missed (pending: ci_cost).
