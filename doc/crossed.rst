Crossed corners
===============

Each block bench was run once, outside CI, at the crossings of process, passives,
supply and temperature that the specification's ranges allow beyond the four locked
corners. Run of 2026-12-20 on the circuits of commit 43a789e. The budgets are the block budgets of the architecture, and a
failed run or a missing figure counts as a miss.

.. list-table::
   :header-rows: 1

   * - corner
     - conditions
   * - ss_cold_wcs
     - ss MOS, wcs passives, 3.0 V, -20 C
   * - ff_hot_low
     - ff MOS, typical passives, 3.0 V, 110 C
   * - ss_bcs_hot
     - ss MOS, bcs passives, 3.0 V, 110 C
   * - ff_wcs_cold
     - ff MOS, wcs passives, 3.6 V, -20 C

dcca
----

.. list-table::
   :header-rows: 1

   * - corner
     - rx_ohm (max 50)
     - cm_gain (max 0.05)
     - rz_mohm (min 5)
     - delay_x1_change_ns (max 0.05)
     - gain_ratio_error_pct (max 0.15)
     - noise_z_pa (max 2.6)
     - noise_x_nv (max 5)
     - status
   * - ss_cold_wcs
     - 12.84
     - 0.0006657
     - 10.01
     - 0.9888
     - 0.08876
     - 16.98
     - 13.3
     - missed: delay_x1_change_ns = 0.9888 (max 0.05), noise_z_pa = 16.98 (max 2.6), noise_x_nv = 13.3 (max 5)
   * - ff_hot_low
     - 17.9
     - 0.001492
     - 7.688
     - 1.033
     - 0.5975
     - 18.37
     - 16.31
     - missed: delay_x1_change_ns = 1.033 (max 0.05), gain_ratio_error_pct = 0.5975 (max 0.15), noise_z_pa = 18.37 (max 2.6), noise_x_nv = 16.31 (max 5)
   * - ss_bcs_hot
     - 17.7
     - 0.001027
     - 8.09
     - 0.8375
     - 0.3507
     - 17.08
     - 17.25
     - missed: delay_x1_change_ns = 0.8375 (max 0.05), gain_ratio_error_pct = 0.3507 (max 0.15), noise_z_pa = 17.08 (max 2.6), noise_x_nv = 17.25 (max 5)
   * - ff_wcs_cold
     - 11.13
     - 0.001419
     - 9.961
     - 1.717
     - 0.1135
     - 21.47
     - 12.52
     - missed: delay_x1_change_ns = 1.717 (max 0.05), noise_z_pa = 21.47 (max 2.6), noise_x_nv = 12.52 (max 5)

buffer
------

.. list-table::
   :header-rows: 1

   * - corner
     - pm_out_deg (min 60)
     - pm_bp_deg (min 60)
     - psr_db (max -40)
     - delay_out_ns (max 0.8)
     - delay_bp_ns (max 0.5)
     - swing_out_mv (min 300)
     - swing_bp_mv (min 300)
     - status
   * - ss_cold_wcs
     - 70.01
     - 99.75
     - -49.15
     - 1.133
     - 1.175
     - 844.3
     - 799.1
     - missed: delay_out_ns = 1.133 (max 0.8), delay_bp_ns = 1.175 (max 0.5)
   * - ff_hot_low
     - 69.36
     - 93.57
     - -48.29
     - 1.244
     - 1.289
     - 918.4
     - 868.4
     - missed: delay_out_ns = 1.244 (max 0.8), delay_bp_ns = 1.289 (max 0.5)
   * - ss_bcs_hot
     - 62.09
     - 86.87
     - -48.69
     - 1.188
     - 1.237
     - 853.7
     - 798.7
     - missed: delay_out_ns = 1.188 (max 0.8), delay_bp_ns = 1.237 (max 0.5)
   * - ff_wcs_cold
     - 69.11
     - 99.17
     - -49.82
     - 1.039
     - 1.069
     - 969.1
     - 924.1
     - missed: delay_out_ns = 1.039 (max 0.8), delay_bp_ns = 1.069 (max 0.5)

capbank
-------

.. list-table::
   :header-rows: 1

   * - corner
     - rsw_ohm (max 20)
     - status
   * - ss_cold_wcs
     - 6.649
     - met
   * - ff_hot_low
     - 9.114
     - met
   * - ss_bcs_hot
     - 10.44
     - met
   * - ff_wcs_cold
     - 5.429
     - met

cmfb
----

.. list-table::
   :header-rows: 1

   * - corner
     - cmfb_pm_fast_deg (min 45)
     - cmfb_pm_slow_deg (min 45)
     - cm_err_fast_mv (max 20)
     - cm_err_slow_mv (max 20)
     - status
   * - ss_cold_wcs
     - 86.93
     - 89.92
     - -0.2073
     - -0.2073
     - met
   * - ff_hot_low
     - 87.44
     - 90.09
     - -2.302
     - -2.302
     - met
   * - ss_bcs_hot
     - 87.78
     - 90.16
     - -0.4389
     - -0.4389
     - met
   * - ff_wcs_cold
     - 86.72
     - 89.84
     - -3.974
     - -3.974
     - met

lvlshift
--------

.. list-table::
   :header-rows: 1

   * - corner
     - tplh_ns (max 50)
     - tphl_ns (max 50)
     - status
   * - ss_cold_wcs
     - 6.25
     - 10.19
     - met
   * - ff_hot_low
     - 4.84
     - 9.59
     - met
   * - ss_bcs_hot
     - 7.01
     - 12.13
     - met
   * - ff_wcs_cold
     - 3.08
     - 5.72
     - met

bias
----

.. list-table::
   :header-rows: 1

   * - corner
     - vcm_rej_db (min 30)
     - vg_rej_db (min 30)
     - hold_threshold (min 0.4)
     - hold_threshold (max 0.5)
     - status
   * - ss_cold_wcs
     - 43.83
     - 42.03
     - 0.4502
     - 0.4502
     - met
   * - ff_hot_low
     - 38.46
     - 36.99
     - 0.4502
     - 0.4502
     - met
   * - ss_bcs_hot
     - 35.05
     - 33.96
     - 0.4502
     - 0.4502
     - met
   * - ff_wcs_cold
     - 43.83
     - 42.03
     - 0.4501
     - 0.4501
     - met

servo
-----

.. list-table::
   :header-rows: 1

   * - corner
     - trim_max_ua (min 1)
     - trim_min_ua (max -1)
     - noise_z_100k_pa (max 0.5)
     - status
   * - ss_cold_wcs
     - 1.244
     - -1.033
     - 0.2518
     - met
   * - ff_hot_low
     - 1.234
     - -1.179
     - 0.3112
     - met
   * - ss_bcs_hot
     - 1.233
     - -1.149
     - 0.3231
     - met
   * - ff_wcs_cold
     - 1.261
     - -1.222
     - 0.2527
     - met
