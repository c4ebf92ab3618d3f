CPU time of each testbench
==========================

The tables are from CI run M, the last whole CI run (``bash .ci/run`` in a fresh clone with an
empty HOME, 2026-12-24, commit dd3b1f1), written by ``python3 -m hohvik.cpu_time
build/signoff/hohvik`` and, for the drawn blocks' configurations, ``python3 -m hohvik.cpu_time
build/signoff/replica build/signoff/bitcell build/signoff/precharge build/signoff/sense_latch
build/signoff/write_driver``. Each ngspice run is one single-threaded process, and signoff ran
eight at a time, so the time from a run's deck (or a command's command line) to its last log
line stands for its CPU time. The model bench runs its block decks, Icarus and the column deck
one after another, and the flow bench runs OpenROAD on 2 cores, so its CPU time is up to twice
the figure. ``time`` gave 805.0 CPU-minutes (801.3 user and 3.7 system) for the whole of .ci/run
and 115.6 minutes of wall time on 8 cores.

Macro configuration (signoff/hohvik.toml, drawn bit cell, precharge, sense latch, write driver
and replica):

========== ====== ================= ================= ==========
Testbench  Runs   Mean per run (s)  Longest run (s)   Sum (min)
========== ====== ================= ================= ==========
bist       1      1.0               1.0               0.0
column     150    118.4             343.1             295.9
energy     1      584.1             584.1             9.7
flow       1      147.4             147.4             2.5
macro      11     1942.9            2088.4            356.2
model      2      209.5             226.2             7.0
powerup    300    21.7              44.6              108.6
snm        250    0.9               1.1               3.6
write      250    1.3               1.7               5.5
all        966                                        789.0
========== ====== ================= ================= ==========

Drawn blocks' configurations (extracted layouts; DRC, LVS and extraction are not in the table):

================== ====== ================= ================= ==========
Testbench          Runs   Mean per run (s)  Longest run (s)   Sum (min)
================== ====== ================= ================= ==========
replica            5      33.3              41.7              2.8
bitcell_read       5      1.2               1.3               0.1
precharge_restore  5      3.9               5.6               0.3
latch              5      21.7              24.0              1.8
write_drive        5      2.2               2.3               0.2
all                25                                         5.2
================== ====== ================= ================= ==========

Run M's machine was slower than run K's (commit 9aff83f, 362.1 CPU-minutes by ``time``, 55.8
minutes). The testbenches that did not change took 1.8 to 2.6 times as long: macro 356.2
against 199.1 minutes, power-up 108.6 against 41.9, energy 9.7 against 4.8, SNM 3.6 against
1.8, write 5.5 against 2.9, the drawn blocks' benches 5.2 against 2.4. The column runs took
295.9 against 109.8 minutes. Of that, the column testbench's own change (all 16 wordline
drivers' enable loads and the 15 absent cells of row 0 whole, 1,121 devices against 887) costs
17% a run: 89 against 76 s at tt, nominal, measured from the run folders of ``signoff sim`` of
the column bench at commits a3d4dfe and 731b12e run side by side on this machine. The longest
column run (sf_cold, sample 26, 343.1 s) is the one draw that found its trip point through the
transient fallback. The budget of 200 CPU-minutes is missed (pending: ci_cost).
