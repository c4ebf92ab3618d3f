.. Written by hohvik/sweeps.py (make sweeps). Rerun it to renew the figures.

Sweeps outside CI
=================

Summarised by ``python3 -m hohvik.sweeps --collect`` on 2026-12-22 at commit caeae78, from
the run folders of ``make sweeps`` (schematic netlists with the replica column extracted
from its layout; the crossings and the screen on nominal devices). Every figure is the
worse one over the runs of its sweep. A run that gave no figure is listed as failed.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Figure
     - Worse value
     - Run
     - Runs with the figure
   * - snm_ss_hot_low
     - hold_snm_mv
     - 370.7
     - ss_hot_low
     - 1 of 1
   * - write_ss_hot_low
     - write_margin_mv
     - 334.3
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - high_margin_mv
     - 457.1
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - latch_errors
     - 0
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - low_margin_mv
     - 374.2
     - ss_hot_low
     - 1 of 1
   * - powerup_ss_hot_low
     - settle_ns
     - 0.005
     - ss_hot_low
     - 1 of 1
   * - replica_ss_hot_low
     - sen_delay_ns
     - 1.261
     - ss_hot_low
     - 1 of 1
   * - snm_ff_hot_low
     - hold_snm_mv
     - 321.5
     - ff_hot_low
     - 1 of 1
   * - write_ff_hot_low
     - write_margin_mv
     - 406.1
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - high_margin_mv
     - 398.9
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - latch_errors
     - 0
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - low_margin_mv
     - 342.5
     - ff_hot_low
     - 1 of 1
   * - powerup_ff_hot_low
     - settle_ns
     - 0.005
     - ff_hot_low
     - 1 of 1
   * - replica_ff_hot_low
     - sen_delay_ns
     - 0.659
     - ff_hot_low
     - 1 of 1
   * - snm_ss_cold_bcs
     - hold_snm_mv
     - 414.1
     - ss_cold_bcs
     - 1 of 1
   * - write_ss_cold_bcs
     - write_margin_mv
     - 252.2
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - high_margin_mv
     - 514
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - latch_errors
     - 0
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - low_margin_mv
     - 355.5
     - ss_cold_bcs
     - 1 of 1
   * - powerup_ss_cold_bcs
     - settle_ns
     - 0.005
     - ss_cold_bcs
     - 1 of 1
   * - replica_ss_cold_bcs
     - sen_delay_ns
     - 1.514
     - ss_cold_bcs
     - 1 of 1
   * - snm_ff_hot_wcs
     - hold_snm_mv
     - 421.6
     - ff_hot_wcs
     - 1 of 1
   * - write_ff_hot_wcs
     - write_margin_mv
     - 722.4
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - high_margin_mv
     - 509.7
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - latch_errors
     - 0
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - low_margin_mv
     - 539.6
     - ff_hot_wcs
     - 1 of 1
   * - powerup_ff_hot_wcs
     - settle_ns
     - 0.005
     - ff_hot_wcs
     - 1 of 1
   * - replica_ff_hot_wcs
     - sen_delay_ns
     - 0.3314
     - ff_hot_wcs
     - 1 of 1
   * - column_300_ss_cold
     - high_margin_mv
     - 496.7
     - ss_cold_sample_300
     - 297 of 300
   * - column_300_ss_cold
     - latch_errors
     - 1
     - ss_cold_sample_209
     - 297 of 300
   * - column_300_ss_cold
     - low_margin_mv
     - 214
     - ss_cold_sample_49
     - 289 of 300
   * - column_300_fs_hot
     - high_margin_mv
     - 454
     - fs_hot_sample_10
     - 55 of 55
   * - column_300_fs_hot
     - latch_errors
     - 0
     - fs_hot_sample_1
     - 55 of 55
   * - column_300_fs_hot
     - low_margin_mv
     - 324.6
     - fs_hot_sample_30
     - 55 of 55

Failed runs
-----------

- column_300_ss_cold: ss_cold_sample_187
- column_300_ss_cold: ss_cold_sample_226
- column_300_ss_cold: ss_cold_sample_82

Not run
-------

- skew_ff_hot
- screen_100_tmargin0
- screen_100_tmargin1
- screen_85_tmargin0
- screen_85_tmargin1
- screen_75_tmargin0
- screen_75_tmargin1
- screen_60_tmargin0
- screen_60_tmargin1
- screen_45_tmargin0
- screen_45_tmargin1
- screen_30_tmargin0
- screen_30_tmargin1
- screen_25_tmargin0
- screen_25_tmargin1
