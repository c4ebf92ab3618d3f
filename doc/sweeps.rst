.. Written by hohvik/sweeps.py (make sweeps). Rerun it to renew the figures.

Sweeps outside CI
=================

Summarised by ``python3 -m hohvik.sweeps --collect`` on 2026-12-23 at commit afb7c1f, from
the run folders of ``make sweeps`` made at commit 9f626f1, and 907a2f4 for column_300_sf_cold (the column testbench of CI run I)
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
   * - snm_ss_hot_low
     - hold_snm_mv
     - 370.7
     - ss_hot_low
     - 1 of 1
   * - write_ss_hot_low
     - write_margin_mv
     - 334.2
     - ss_hot_low
     - 1 of 1
   * - write_ss_hot_low
     - write_margin_wbl_mv
     - 334.2
     - ss_hot_low
     - 1 of 1
   * - write_ss_hot_low
     - write_margin_wblb_mv
     - 335.4
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - high_margin_mv
     - 458.5
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - latch_errors
     - 0
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - latch_slack_ps
     - 88.36
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - low_margin_excess_mv
     - 224.8
     - ss_hot_low
     - 1 of 1
   * - column_ss_hot_low
     - low_margin_mv
     - 374.8
     - ss_hot_low
     - 1 of 1
   * - powerup_ss_hot_low
     - settle_ns
     - 2.544
     - ss_hot_low
     - 1 of 1
   * - replica_ss_hot_low
     - sen_delay_ns
     - 1.172
     - ss_hot_low
     - 1 of 1
   * - snm_ff_hot_low
     - hold_snm_mv
     - 321.5
     - ff_hot_low
     - 1 of 1
   * - write_ff_hot_low
     - write_margin_mv
     - 406.2
     - ff_hot_low
     - 1 of 1
   * - write_ff_hot_low
     - write_margin_wbl_mv
     - 406.2
     - ff_hot_low
     - 1 of 1
   * - write_ff_hot_low
     - write_margin_wblb_mv
     - 407.1
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - high_margin_mv
     - 396.3
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - latch_errors
     - 0
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - latch_slack_ps
     - 51.85
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - low_margin_excess_mv
     - 161
     - ff_hot_low
     - 1 of 1
   * - column_ff_hot_low
     - low_margin_mv
     - 311
     - ff_hot_low
     - 1 of 1
   * - powerup_ff_hot_low
     - settle_ns
     - 0.005
     - ff_hot_low
     - 1 of 1
   * - replica_ff_hot_low
     - sen_delay_ns
     - 0.6001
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
   * - write_ss_cold_bcs
     - write_margin_wbl_mv
     - 252.2
     - ss_cold_bcs
     - 1 of 1
   * - write_ss_cold_bcs
     - write_margin_wblb_mv
     - 253.2
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - high_margin_mv
     - 527.9
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - latch_errors
     - 0
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - latch_slack_ps
     - 115.6
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - low_margin_excess_mv
     - 222.4
     - ss_cold_bcs
     - 1 of 1
   * - column_ss_cold_bcs
     - low_margin_mv
     - 372.4
     - ss_cold_bcs
     - 1 of 1
   * - powerup_ss_cold_bcs
     - settle_ns
     - 7.546
     - ss_cold_bcs
     - 1 of 1
   * - replica_ss_cold_bcs
     - sen_delay_ns
     - 1.491
     - ss_cold_bcs
     - 1 of 1
   * - snm_ff_hot_wcs
     - hold_snm_mv
     - 421.6
     - ff_hot_wcs
     - 1 of 1
   * - write_ff_hot_wcs
     - write_margin_mv
     - 720.4
     - ff_hot_wcs
     - 1 of 1
   * - write_ff_hot_wcs
     - write_margin_wbl_mv
     - 720.4
     - ff_hot_wcs
     - 1 of 1
   * - write_ff_hot_wcs
     - write_margin_wblb_mv
     - 720.6
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - high_margin_mv
     - 507.3
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - latch_errors
     - 0
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - latch_slack_ps
     - 22.1
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - low_margin_excess_mv
     - 268.4
     - ff_hot_wcs
     - 1 of 1
   * - column_ff_hot_wcs
     - low_margin_mv
     - 418.4
     - ff_hot_wcs
     - 1 of 1
   * - powerup_ff_hot_wcs
     - settle_ns
     - 0.005
     - ff_hot_wcs
     - 1 of 1
   * - replica_ff_hot_wcs
     - sen_delay_ns
     - 0.2781
     - ff_hot_wcs
     - 1 of 1
   * - column_300_sf_cold
     - high_margin_mv
     - 457.8
     - sf_cold_sample_291
     - 300 of 300
   * - column_300_sf_cold
     - latch_errors
     - 0
     - sf_cold_sample_1
     - 300 of 300
   * - column_300_sf_cold
     - latch_slack_ps
     - 52.78
     - sf_cold_sample_212
     - 300 of 300
   * - column_300_sf_cold
     - low_margin_excess_mv
     - 91.31
     - sf_cold_sample_192
     - 300 of 300
   * - column_300_sf_cold
     - low_margin_mv
     - 241.3
     - sf_cold_sample_192
     - 300 of 300
   * - column_300_ss_cold
     - high_margin_mv
     - 509.4
     - ss_cold_sample_233
     - 299 of 300
   * - column_300_ss_cold
     - latch_errors
     - 0
     - ss_cold_sample_1
     - 299 of 300
   * - column_300_ss_cold
     - latch_slack_ps
     - 56.88
     - ss_cold_sample_115
     - 299 of 300
   * - column_300_ss_cold
     - low_margin_excess_mv
     - 136.1
     - ss_cold_sample_192
     - 299 of 300
   * - column_300_ss_cold
     - low_margin_mv
     - 286.1
     - ss_cold_sample_192
     - 299 of 300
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
   * - skew_ff_hot
     - bit_errors
     - 0
     - ff_hot
     - 1 of 1
   * - skew_ff_hot
     - read_access_ns
     - 1.314
     - ff_hot
     - 1 of 1
   * - screen_ss_cold_100_tmargin0
     - high_margin_mv
     - 527.9
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_100_tmargin0
     - latch_errors
     - 0
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_100_tmargin0
     - latch_slack_ps
     - 115.6
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_100_tmargin0
     - low_margin_excess_mv
     - 222.4
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_100_tmargin0
     - low_margin_mv
     - 372.4
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_100_tmargin1
     - high_margin_mv
     - 527.9
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_100_tmargin1
     - latch_errors
     - 0
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_100_tmargin1
     - latch_slack_ps
     - 113.2
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_100_tmargin1
     - low_margin_excess_mv
     - -117.1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_100_tmargin1
     - low_margin_mv
     - 32.95
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin0
     - high_margin_mv
     - 526.1
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin0
     - latch_errors
     - 0
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin0
     - latch_slack_ps
     - 115.6
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin0
     - low_margin_excess_mv
     - 146.2
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin0
     - low_margin_mv
     - 296.2
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin1
     - high_margin_mv
     - 526
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin1
     - latch_errors
     - 0
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin1
     - latch_slack_ps
     - 39.95
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin1
     - low_margin_excess_mv
     - -204.6
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_85_tmargin1
     - low_margin_mv
     - -54.6
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin0
     - high_margin_mv
     - 524.8
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin0
     - latch_errors
     - 0
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin0
     - latch_slack_ps
     - 115.6
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin0
     - low_margin_excess_mv
     - 72.64
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin0
     - low_margin_mv
     - 222.6
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin1
     - high_margin_mv
     - 524.8
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin1
     - latch_errors
     - 1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin1
     - latch_slack_ps
     - -3.588e+04
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin1
     - low_margin_excess_mv
     - -262.2
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_75_tmargin1
     - low_margin_mv
     - -112.2
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin0
     - high_margin_mv
     - 523.6
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin0
     - latch_errors
     - 0
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin0
     - latch_slack_ps
     - 115.7
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin0
     - low_margin_excess_mv
     - -12.17
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin0
     - low_margin_mv
     - 137.8
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin1
     - high_margin_mv
     - 523.6
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin1
     - latch_errors
     - 1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin1
     - latch_slack_ps
     - -3.588e+04
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin1
     - low_margin_excess_mv
     - -318
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_65_tmargin1
     - low_margin_mv
     - -168
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin0
     - high_margin_mv
     - 523
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin0
     - latch_errors
     - 0
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin0
     - latch_slack_ps
     - 115.6
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin0
     - low_margin_excess_mv
     - -58.26
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin0
     - low_margin_mv
     - 91.74
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin1
     - high_margin_mv
     - 523
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin1
     - latch_errors
     - 1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin1
     - latch_slack_ps
     - -3.588e+04
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin1
     - low_margin_excess_mv
     - -344.9
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_60_tmargin1
     - low_margin_mv
     - -194.9
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin0
     - high_margin_mv
     - 521.1
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin0
     - latch_errors
     - 1
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin0
     - latch_slack_ps
     - -3.587e+04
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin0
     - low_margin_excess_mv
     - -190.4
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin0
     - low_margin_mv
     - -40.43
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin1
     - high_margin_mv
     - 521.1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin1
     - latch_errors
     - 1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin1
     - latch_slack_ps
     - -3.588e+04
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin1
     - low_margin_excess_mv
     - -417.9
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_45_tmargin1
     - low_margin_mv
     - -267.9
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin0
     - high_margin_mv
     - 519.2
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin0
     - latch_errors
     - 1
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin0
     - latch_slack_ps
     - -3.587e+04
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin0
     - low_margin_excess_mv
     - -260.4
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin0
     - low_margin_mv
     - -110.4
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin1
     - high_margin_mv
     - 519.2
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin1
     - latch_errors
     - 1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin1
     - latch_slack_ps
     - -3.588e+04
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin1
     - low_margin_excess_mv
     - -454.5
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_30_tmargin1
     - low_margin_mv
     - -304.5
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin0
     - high_margin_mv
     - 518.6
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin0
     - latch_errors
     - 1
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin0
     - latch_slack_ps
     - -3.587e+04
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin0
     - low_margin_excess_mv
     - -201.6
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin0
     - low_margin_mv
     - -51.56
     - ss_cold_tmargin_0.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin1
     - high_margin_mv
     - 518.6
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin1
     - latch_errors
     - 1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin1
     - latch_slack_ps
     - -3.588e+04
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin1
     - low_margin_excess_mv
     - -422.1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_ss_cold_25_tmargin1
     - low_margin_mv
     - -272.1
     - ss_cold_tmargin_1.0
     - 1 of 1
   * - screen_tt_100_tmargin0
     - high_margin_mv
     - 576.6
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_100_tmargin0
     - latch_errors
     - 0
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_100_tmargin0
     - latch_slack_ps
     - 32.67
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_100_tmargin0
     - low_margin_excess_mv
     - 308.5
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_100_tmargin0
     - low_margin_mv
     - 458.5
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_100_tmargin1
     - high_margin_mv
     - 576.5
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_100_tmargin1
     - latch_errors
     - 0
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_100_tmargin1
     - latch_slack_ps
     - 32.44
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_100_tmargin1
     - low_margin_excess_mv
     - -90.65
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_100_tmargin1
     - low_margin_mv
     - 59.35
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_85_tmargin0
     - high_margin_mv
     - 574.1
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_85_tmargin0
     - latch_errors
     - 0
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_85_tmargin0
     - latch_slack_ps
     - 32.63
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_85_tmargin0
     - low_margin_excess_mv
     - 195.8
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_85_tmargin0
     - low_margin_mv
     - 345.8
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_85_tmargin1
     - high_margin_mv
     - 573.9
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_85_tmargin1
     - latch_errors
     - 0
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_85_tmargin1
     - latch_slack_ps
     - 32.2
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_85_tmargin1
     - low_margin_excess_mv
     - -179.5
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_85_tmargin1
     - low_margin_mv
     - -29.48
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_75_tmargin0
     - high_margin_mv
     - 572.4
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_75_tmargin0
     - latch_errors
     - 0
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_75_tmargin0
     - latch_slack_ps
     - 32.64
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_75_tmargin0
     - low_margin_excess_mv
     - 110.5
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_75_tmargin0
     - low_margin_mv
     - 260.5
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_75_tmargin1
     - high_margin_mv
     - 572.2
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_75_tmargin1
     - latch_errors
     - 0
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_75_tmargin1
     - latch_slack_ps
     - 12.74
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_75_tmargin1
     - low_margin_excess_mv
     - -239.4
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_75_tmargin1
     - low_margin_mv
     - -89.36
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_65_tmargin0
     - high_margin_mv
     - 570.7
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_65_tmargin0
     - latch_errors
     - 0
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_65_tmargin0
     - latch_slack_ps
     - 32.63
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_65_tmargin0
     - low_margin_excess_mv
     - 19.01
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_65_tmargin0
     - low_margin_mv
     - 169
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_65_tmargin1
     - high_margin_mv
     - 570.5
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_65_tmargin1
     - latch_errors
     - 1
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_65_tmargin1
     - latch_slack_ps
     - -1.596e+04
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_65_tmargin1
     - low_margin_excess_mv
     - -298.7
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_65_tmargin1
     - low_margin_mv
     - -148.7
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_60_tmargin0
     - high_margin_mv
     - 569.9
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_60_tmargin0
     - latch_errors
     - 0
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_60_tmargin0
     - latch_slack_ps
     - 32.61
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_60_tmargin0
     - low_margin_excess_mv
     - -26.72
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_60_tmargin0
     - low_margin_mv
     - 123.3
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_60_tmargin1
     - high_margin_mv
     - 569.7
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_60_tmargin1
     - latch_errors
     - 1
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_60_tmargin1
     - latch_slack_ps
     - -1.596e+04
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_60_tmargin1
     - low_margin_excess_mv
     - -327.7
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_60_tmargin1
     - low_margin_mv
     - -177.7
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_45_tmargin0
     - high_margin_mv
     - 567.3
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_45_tmargin0
     - latch_errors
     - 0
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_45_tmargin0
     - latch_slack_ps
     - -1.93
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_45_tmargin0
     - low_margin_excess_mv
     - -160.2
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_45_tmargin0
     - low_margin_mv
     - -10.19
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_45_tmargin1
     - high_margin_mv
     - 567.1
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_45_tmargin1
     - latch_errors
     - 1
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_45_tmargin1
     - latch_slack_ps
     - -1.596e+04
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_45_tmargin1
     - low_margin_excess_mv
     - -406.7
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_45_tmargin1
     - low_margin_mv
     - -256.7
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_30_tmargin0
     - high_margin_mv
     - 564.7
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_30_tmargin0
     - latch_errors
     - 1
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_30_tmargin0
     - latch_slack_ps
     - -1.596e+04
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_30_tmargin0
     - low_margin_excess_mv
     - -246.7
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_30_tmargin0
     - low_margin_mv
     - -96.75
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_30_tmargin1
     - high_margin_mv
     - 564.5
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_30_tmargin1
     - latch_errors
     - 1
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_30_tmargin1
     - latch_slack_ps
     - -1.596e+04
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_30_tmargin1
     - low_margin_excess_mv
     - -455.1
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_30_tmargin1
     - low_margin_mv
     - -305.1
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_25_tmargin0
     - high_margin_mv
     - 563.8
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_25_tmargin0
     - latch_errors
     - 1
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_25_tmargin0
     - latch_slack_ps
     - -1.596e+04
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_25_tmargin0
     - low_margin_excess_mv
     - -220.6
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_25_tmargin0
     - low_margin_mv
     - -70.57
     - tt_tmargin_0.0
     - 1 of 1
   * - screen_tt_25_tmargin1
     - high_margin_mv
     - 563.7
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_25_tmargin1
     - latch_errors
     - 1
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_25_tmargin1
     - latch_slack_ps
     - -1.596e+04
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_25_tmargin1
     - low_margin_excess_mv
     - -439.3
     - tt_tmargin_1.0
     - 1 of 1
   * - screen_tt_25_tmargin1
     - low_margin_mv
     - -289.3
     - tt_tmargin_1.0
     - 1 of 1

Failed runs
-----------

- column_300_ss_cold: ss_cold_sample_108

Not run
-------

None.
