Crossed corners
===============

Each block bench was run once, outside CI, at the crossings of process, passives,
supply and temperature that the specification's ranges allow beyond the four locked
corners. Run of 2026-12-21 on the circuits of commit 395c371. The budgets are the block budgets of the architecture, and a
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
     - 12.8
     - 0.0006238
     - 11.84
     - 0.8186
     - 0.09468
     - 14.31
     - 9.669
     - missed: delay_x1_change_ns = 0.8186 (max 0.05), noise_z_pa = 14.31 (max 2.6), noise_x_nv = 9.669 (max 5)
   * - ff_hot_low
     - 19.48
     - 0.001121
     - 10.52
     - 0.7718
     - 0.3972
     - 14.83
     - 12.3
     - missed: delay_x1_change_ns = 0.7718 (max 0.05), gain_ratio_error_pct = 0.3972 (max 0.15), noise_z_pa = 14.83 (max 2.6), noise_x_nv = 12.3 (max 5)
   * - ss_bcs_hot
     - 19.2
     - 0.000817
     - 11.05
     - 0.5854
     - 0.2313
     - 14.25
     - 13.14
     - missed: delay_x1_change_ns = 0.5854 (max 0.05), gain_ratio_error_pct = 0.2313 (max 0.15), noise_z_pa = 14.25 (max 2.6), noise_x_nv = 13.14 (max 5)
   * - ff_wcs_cold
     - 11.01
     - 0.001311
     - 11.69
     - 1.642
     - 0.1353
     - 16.92
     - 9.09
     - missed: delay_x1_change_ns = 1.642 (max 0.05), noise_z_pa = 16.92 (max 2.6), noise_x_nv = 9.09 (max 5)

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
     - 65.66
     - 99.75
     - -49.15
     - 1.135
     - 1.177
     - 839.3
     - 799.1
     - missed: delay_out_ns = 1.135 (max 0.8), delay_bp_ns = 1.177 (max 0.5)
   * - ff_hot_low
     - 65.14
     - 93.57
     - -48.3
     - 1.244
     - 1.288
     - 918.4
     - 868.4
     - missed: delay_out_ns = 1.244 (max 0.8), delay_bp_ns = 1.288 (max 0.5)
   * - ss_bcs_hot
     - 58.66
     - 86.86
     - -48.69
     - 1.19
     - 1.239
     - 853.7
     - 793.8
     - missed: pm_out_deg = 58.66 (min 60), delay_out_ns = 1.19 (max 0.8), delay_bp_ns = 1.239 (max 0.5)
   * - ff_wcs_cold
     - 65.98
     - 99.08
     - -49.83
     - 1.038
     - 1.067
     - 969.1
     - 924.1
     - missed: delay_out_ns = 1.038 (max 0.8), delay_bp_ns = 1.067 (max 0.5)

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
     - hold_ratio_ramp (min 0.4)
     - hold_ratio_ramp (max 0.5)
     - hold_ratio_dip (min 0.4)
     - hold_ratio_dip (max 0.5)
     - hold_vdd_v (max 3)
     - status
   * - ss_cold_wcs
     - 43.84
     - 42.03
     - 0.4911
     - 0.4911
     - 0.4911
     - 0.4911
     - 2.583
     - met
   * - ff_hot_low
     - 38.46
     - 36.99
     - 0.4917
     - 0.4917
     - 0.4916
     - 0.4916
     - 2.492
     - met
   * - ss_bcs_hot
     - 35.05
     - 33.96
     - 0.4922
     - 0.4922
     - 0.4922
     - 0.4922
     - 2.218
     - met
   * - ff_wcs_cold
     - 43.84
     - 42.03
     - 0.491
     - 0.491
     - 0.4911
     - 0.4911
     - 2.603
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
