CPU time of each testbench
==========================

The table is from CI run G, the last whole CI run (``bash .ci/run`` in a fresh clone with an empty
HOME, 2026-12-22, commit c0223af), written by ``python3 -m hohvik.cpu_time build/signoff/hohvik``.
Each ngspice run is one single-threaded process, and signoff ran eight at a time, so the time from
a run's deck (or a command's command line) to its last log line stands for its CPU time. The
model bench runs its block decks, Icarus and the column deck one after another, and the flow
bench runs OpenROAD on 2 cores, so its CPU time is up to twice the figure. ``time`` gave 575.2
CPU-minutes (user and system) for the whole of .ci/run and 93.1 minutes of wall time on 8 cores.
A column study outside CI shared the machine for the last 11 minutes of the run.

========== ====== ================= ================= ==========
Testbench  Runs   Mean per run (s)  Longest run (s)   Sum (min)
========== ====== ================= ================= ==========
bist       1      0.5               0.5               0.0
column     150    87.6              113.3             219.1
energy     1      459.7             459.7             7.7
flow       1      92.1              92.1              1.5
macro      11     1621.6            1706.4            297.3
model      2      137.0             140.7             4.6
powerup    300    6.6               12.7              33.1
snm        250    0.6               0.8               2.6
write      250    0.9               1.2               3.6
all        966                                        569.5
========== ====== ================= ================= ==========

The three planted faults of signoff/hohvik.toml took 164 s more. Run G ended with SIGNOFF FAIL
because one power-up run stopped (doc/design_notes.rst), so signoff/replica.toml was not run in
it. Run separately on the same clone, the replica configuration took 31 s of wall time and 1.7
CPU-minutes, and ended SIGNOFF PASS. The power-up bench now takes steps of at most 1/3000 of its
slow ramp, and its 300 runs took 54.1 CPU-minutes by the same measure (``signoff sim`` at commit
c2eee20, seven runs at a time).

The budget is 200 CPU-minutes for the whole sign-off, and run G is 2.9 times over it. The macro
runs take most of it: about 46,000 Newton iterations each at the 1 fC charge tolerance, the
loosest that keeps the read access within 1% of a tight run (doc/design_notes.rst, Whole sign-off
over its CPU budget). A column run's mean rose from 76.3 s in run F to 87.6 s, and the breakpoint
grid over the supply ramp added about 15% to one in a hand rerun. Run F (commit b9095ef) took 454.8 CPU-minutes and run E 359.7.

After the testbench changes
---------------------------

The column, write and power-up testbenches were changed after run G (doc/design_notes.rst:
Column testbench from an operating point, Latch slack off a coarse step, Write testbench
stopping as the cell flips, Power-on release counted as idle, KLU in every transient
testbench). No whole CI run has been made since. Hand reruns with ``.option acct`` and
``rusage``, one run alone on a core, schematic with the extracted replica, nominal devices:

============================= ======== ========== ========== ========== ======
Run                           Corner   Iterations Accepted   Rejected   CPU s
============================= ======== ========== ========== ========== ======
column, run G deck            ss_cold  12,986     3,266      655        64.7
column, run G deck            sf_cold  12,575     3,267      600        72.9
column, new deck (0110719)    ss_cold  10,778     2,078      475        48.1
column, new deck              sf_cold  10,090     2,047      416        46.7
energy, KLU                   tt       not taken  not taken  not taken  296
energy, Sparse                tt       12,969     2,101      598        342
power-up, 40 ns ramp, KLU     ss_cold  1,618      370        117        3.3
============================= ======== ========== ========== ========== ======

The new column run is five operations and a DC sweep of about 140 points, in place of six
operations, a supply ramp and an 80 ns sweep. It costs 34 to 36% less than the old deck, and
its 150 runs come to about 118 CPU-minutes alone on a core. The 30 samples at ss_cold took 21.8
CPU-minutes for each of two seeds (``signoff sim`` with one run at a time, commit cdfa2af,
before the 50 ps grid, which adds about 15% there). The write runs take about 0.7 CPU-seconds
each with the default ``reltol``.

The sign-off is still far over the 200 CPU-minute budget. Run G's macro runs took 297.3 of its
569.5 CPU-minutes, and KLU saves about 17% of a macro run (kit notes), which leaves about 247.
With the column at about 118, the power-up testbench at about 54 and the rest at about 21, the
estimate is about 440 CPU-minutes on a quiet machine. The macro testbench's 32
operations on the whole macro at each locked corner remain the bulk of it.
