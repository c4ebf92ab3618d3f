.. Written by hohvik/sweeps.py (make sweeps). Rerun it to renew the figures.

Sweeps outside CI
=================

Summarised by ``python3 -m hohvik.sweeps --only column_300_ss_cold`` on 2026-12-23 at commit 08c5ebf, from
the run folders of ``make sweeps`` made at commit 08c5ebf
(schematic netlists with the replica column extracted
from its layout; the crossings and the screen on nominal devices). Every figure is the
worse one over the runs of its sweep. A run that gave no figure is listed as failed.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Figure
     - Worse value
     - Run
     - Runs with the figure
   * - column_300_ss_cold
     - high_margin_mv
     - 509.4
     - ss_cold_sample_233
     - 300 of 300
   * - column_300_ss_cold
     - latch_errors
     - 0
     - ss_cold_sample_1
     - 300 of 300
   * - column_300_ss_cold
     - latch_slack_ps
     - 56.88
     - ss_cold_sample_115
     - 300 of 300
   * - column_300_ss_cold
     - low_margin_excess_mv
     - 136.1
     - ss_cold_sample_192
     - 300 of 300
   * - column_300_ss_cold
     - low_margin_mv
     - 286.1
     - ss_cold_sample_192
     - 300 of 300

Failed runs
-----------

None.

Not run
-------

None.
