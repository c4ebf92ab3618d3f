.. Written by hohvik/sweeps.py (make sweeps). Rerun it to renew the figures.

Sweeps outside CI
=================

Summarised by ``python3 -m hohvik.sweeps --collect`` on 2026-12-23 at commit 08f6d01, from
the run folders of ``make sweeps`` made at commit 8bb1c64 to 73bbe13, and d9a315f for column_300_fs_hot, all with the circuits of c0223af (the column testbench got its breakpoint grid over the supply ramp after the ss_cold column runs and before the fs_hot ones).
The write_300_ff_hot rows come from ``python3 -m hohvik.sweeps --only write_300`` at commit
fe2a612, on the same circuits with the write testbench's default reltol and KLU. The column rows
are from the column testbench as it was before it started from an operating point. Every run is
on the schematic netlists with the replica column extracted from its layout, and the crossings
and the screen on nominal devices. Every figure is the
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
     - 377.4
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
     - 343.6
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
     - 513.9
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - latch_errors
     - 0
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - low_margin_mv
     - 358.3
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
     - 540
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
     - 498.6
     - ss_cold_sample_82
     - 298 of 300
   * - column_300_ss_cold
     - latch_errors
     - 0
     - ss_cold_sample_1
     - 298 of 300
   * - column_300_ss_cold
     - low_margin_mv
     - 248
     - ss_cold_sample_231
     - 298 of 300
   * - column_300_fs_hot
     - high_margin_mv
     - 453.2
     - fs_hot_sample_10
     - 300 of 300
   * - column_300_fs_hot
     - latch_errors
     - 0
     - fs_hot_sample_1
     - 300 of 300
   * - column_300_fs_hot
     - low_margin_mv
     - 321.7
     - fs_hot_sample_30
     - 300 of 300
   * - skew_ff_hot
     - bit_errors
     - 0
     - ff_hot
     - 1 of 1
   * - skew_ff_hot
     - read_access_ns
     - 2.081
     - ff_hot
     - 1 of 1
   * - write_300_ff_hot
     - write_margin_mv
     - 349.4
     - ff_hot_vdd_0.9_sample_22
     - 300 of 300
   * - write_300_ff_hot
     - write_margin_wbl_mv
     - 363.4
     - ff_hot_vdd_0.9_sample_248
     - 300 of 300
   * - write_300_ff_hot
     - write_margin_wblb_mv
     - 349.4
     - ff_hot_vdd_0.9_sample_22
     - 300 of 300

Failed runs
-----------

- column_300_ss_cold: ss_cold_sample_208
- column_300_ss_cold: ss_cold_sample_5

Not run
-------

- column_300_sf_cold and column_300_ss_cold with the present column testbench (the rows above
  are from the earlier deck)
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
