.. Written by doc/datasheet_table.py from the sign-off runs of 2026-12-23; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Worst
     - Netlist
     - Run
   * - s21
     - at least 11 dB
     - 15.38
     - 16.48
     - 16.94
     - 15.04
     - 15.04
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - s11
     - at most -7 dB
     - -15.44
     - -17.21
     - -16.55
     - -13.17
     - -13.17
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - k_min
     - at least 1
     - 27.66
     - 27.2
     - 25.25
     - 33.74
     - 25.25
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - delta_max
     - at most 1
     - 0.9775
     - 0.9761
     - 0.9765
     - 0.9782
     - 0.9782
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - nf
     - at most 4.5 dB
     - 2.803
     - 3.284
     - 2.182
     - 2.108
     - 3.284
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - iip3
     - at least -12 dBm
     - -4.568
     - -6.168
     - -5.684
     - -4.182
     - -6.168
     - model, a1 and a3 from the schematic sweep
     - ``signoff run signoff/lna.toml``
   * - model_s21
     - at most 0.5 dB
     - 0.01329
     - 0.01158
     - 0.02381
     - 0.01701
     - 0.02381
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - core_current
     - 3.84 to 4.16 mA
     - 3.98
     - not run
     - 4.035
     - 3.97
     - 4.035
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - core_current_mismatch
     - 3.84 to 4.16 mA
     - 4.054
     - not run
     - not run
     - not run
     - 4.054
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - supply_current
     - at most 13 mA
     - 12.69
     - not run
     - not run
     - not run
     - 12.69
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - settle
     - at most 1000 ns
     - 530.9
     - 571.1
     - 596.4
     - 503
     - 596.4
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - function_tt
     - at least 11 dB
     - 15.36
     - not run
     - not run
     - not run
     - 15.36
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - function
     - at least 11 dB
     - 15.36
     - 16.46
     - 16.92
     - 15.03
     - 15.03
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - s21_stretch (stretch)
     - at least 14 dB
     - 15.37
     - not run
     - not run
     - not run
     - 15.37
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - nf_stretch (stretch)
     - at most 3.5 dB
     - 2.803
     - not run
     - not run
     - not run
     - 2.803
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - trim_agreement
     - at most 0
     - 0
     - not run
     - 0
     - 0
     - 0
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - untrimmed_k_mismatch
     - at most 0.01666
     - 0.01369
     - not run
     - not run
     - not run
     - 0.01369
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - untrimmed_k_process
     - 0.99 to 1.03
     - 1.006
     - not run
     - 1.011
     - 1.004
     - 1.004
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - pd_current
     - at most 1 uA
     - 0.001877
     - 0.005556
     - 0.00045
     - 0.0008591
     - 0.005556
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - pd_current_hot
     - at most 1 uA
     - 0.03233
     - 0.007133
     - not run
     - 0.1787
     - 0.1787
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_code_s21
     - at most 0.5 dB
     - 0.08499
     - 0.09389
     - 0.06526
     - 0.07736
     - 0.09389
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_load_s21
     - at most 0.5 dB
     - 0.06218
     - 0.07689
     - 0.0811
     - 0.05093
     - 0.0811
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_band
     - at most 1 dB
     - 0.03905
     - 0.06518
     - 0.05567
     - 0.03057
     - 0.06518
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_p1db
     - at most 1 dB
     - 0.1575
     - 0.1438
     - 0.128
     - 0.8476
     - 0.8476
     - model against the schematic sweep
     - ``signoff run signoff/lna.toml``
   * - model_settle
     - at most 0.1
     - 0.002224
     - 0.001437
     - 0.001291
     - 0.004556
     - 0.004556
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - load_trim_step
     - at most 0.2 dB
     - 0.1371
     - not run
     - 0.1355
     - 0.1402
     - 0.1402
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - load_trim_monotonic
     - at least 0.001 dB
     - 0.0887
     - not run
     - 0.087
     - 0.0911
     - 0.087
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - load_trim_reach
     - at least 0.3 dB
     - 1.597
     - not run
     - 0.4614
     - 0.4476
     - 0.4476
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_k
     - at least 1
     - 1.618
     - 1.611
     - 1.418
     - 1.368
     - 1.368
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_delta
     - at most 1
     - 0.9773
     - 0.9759
     - 0.9762
     - 0.978
     - 0.978
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_zsupply
     - at most 2
     - 1.687
     - 1.706
     - 1.676
     - 1.892
     - 1.892
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_s11
     - at most -7 dB
     - -18.26
     - -18.88
     - -17.7
     - -14.49
     - -14.49
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_s21
     - at least 11 dB
     - 11.43
     - 12.27
     - 12.57
     - 11.07
     - 11.07
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_nf
     - at most 4.5 dB
     - 3.571
     - 4.092
     - 2.896
     - 2.81
     - 4.092
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - core_s11
     - at most -7 dB
     - -15.18
     - -16.88
     - -16.24
     - -13.04
     - -13.04
     - extracted core
     - ``signoff run signoff/lna_core.toml``
   * - dac_steps
     - at most 0.5
     - 0.292
     - 0.0103
     - 0.1679
     - 0.3138
     - 0.3138
     - extracted bias
     - ``signoff run signoff/lna_bias.toml``
   * - follower_s21
     - at least 11 dB
     - 15.13
     - 16.29
     - 16.71
     - 14.74
     - 14.74
     - extracted follower
     - ``signoff run signoff/lna_sf.toml``
   * - macro_s11
     - at most -7 dB
     - -15.44
     - -17.21
     - -16.55
     - -13.17
     - -13.17
     - extracted macro
     - ``signoff run signoff/lna_macro.toml``
