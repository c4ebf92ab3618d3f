.. Written by hohvik/sweeps.py (make sweeps). Rerun it to renew the figures.

Sweeps outside CI
=================

Summarised by ``python3 -m hohvik.sweeps --collect`` on 2026-12-22 at commit dff9078, from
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
     - 457.5
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - latch_errors
     - 0
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - low_margin_mv
     - 383.6
     - ss_hot_low
     - 1 of 1
   * - powerup_ss_hot_low
     - settle_ns
     - 0.005
     - ss_hot_low
     - 1 of 1
   * - replica_ss_hot_low
     - sen_delay_ns
     - 1.282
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
     - 397.5
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - latch_errors
     - 0
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - low_margin_mv
     - 349.3
     - ff_hot_low
     - 1 of 1
   * - powerup_ff_hot_low
     - settle_ns
     - 0.005
     - ff_hot_low
     - 1 of 1
   * - replica_ff_hot_low
     - sen_delay_ns
     - 0.6718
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
     - 517
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - latch_errors
     - 0
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - low_margin_mv
     - 364.8
     - ss_cold_bcs
     - 1 of 1
   * - powerup_ss_cold_bcs
     - settle_ns
     - 0.005
     - ss_cold_bcs
     - 1 of 1
   * - replica_ss_cold_bcs
     - sen_delay_ns
     - 1.536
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
     - 508.1
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - latch_errors
     - 0
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - low_margin_mv
     - 553.9
     - ff_hot_wcs
     - 1 of 1
   * - powerup_ff_hot_wcs
     - settle_ns
     - 0.005
     - ff_hot_wcs
     - 1 of 1
   * - replica_ff_hot_wcs
     - sen_delay_ns
     - 0.3383
     - ff_hot_wcs
     - 1 of 1
   * - skew_ff_hot
     - bit_errors
     - 0
     - ff_hot
     - 1 of 1
   * - skew_ff_hot
     - read_access_ns
     - 1.881
     - ff_hot
     - 1 of 1
   * - screen_100_tmargin0
     - high_margin_mv
     - 517
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_100_tmargin0
     - latch_errors
     - 0
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_100_tmargin0
     - low_margin_mv
     - 364.8
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_100_tmargin1
     - high_margin_mv
     - 517
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_100_tmargin1
     - latch_errors
     - 0
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_100_tmargin1
     - low_margin_mv
     - 228.9
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_60_tmargin0
     - high_margin_mv
     - 512
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_60_tmargin0
     - latch_errors
     - 0
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_60_tmargin0
     - low_margin_mv
     - 73
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_60_tmargin1
     - high_margin_mv
     - 512.1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_60_tmargin1
     - latch_errors
     - 0
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_60_tmargin1
     - low_margin_mv
     - -57.94
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_45_tmargin0
     - high_margin_mv
     - 510.2
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_45_tmargin0
     - latch_errors
     - 0
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_45_tmargin0
     - low_margin_mv
     - -53.78
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_45_tmargin1
     - high_margin_mv
     - 510.2
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_45_tmargin1
     - latch_errors
     - 1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_45_tmargin1
     - low_margin_mv
     - -158.5
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_30_tmargin0
     - high_margin_mv
     - 508.3
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_30_tmargin0
     - latch_errors
     - 1
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_30_tmargin0
     - low_margin_mv
     - -120.4
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_30_tmargin1
     - high_margin_mv
     - 508.3
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_30_tmargin1
     - latch_errors
     - 1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_30_tmargin1
     - low_margin_mv
     - -209.9
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_25_tmargin0
     - high_margin_mv
     - 507.7
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_25_tmargin0
     - latch_errors
     - 0
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_25_tmargin0
     - low_margin_mv
     - -64.2
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_25_tmargin1
     - high_margin_mv
     - 507.7
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_25_tmargin1
     - latch_errors
     - 1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_25_tmargin1
     - low_margin_mv
     - -165.7
     - ss_cold_tmargin_1.0
     - 1 of 1

Failed runs
-----------

None.

Not run
-------

- column_300_ss_cold
- column_300_fs_hot
