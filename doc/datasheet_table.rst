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
     - 15.33
     - 16.42
     - 16.89
     - 14.96
     - 14.96
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - s11
     - at most -7 dB
     - -14.67
     - -16.21
     - -15.57
     - -12.72
     - -12.72
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - k_min
     - at least 1
     - 21.65
     - 20.4
     - 19.19
     - 27.5
     - 19.19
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
     - 2.779
     - 3.257
     - 2.161
     - 2.093
     - 3.257
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - iip3
     - at least -12 dBm
     - -3.968
     - -5.512
     - -5.627
     - -4.028
     - -5.627
     - model, a1 and a3 from the schematic sweep
     - ``signoff run signoff/lna.toml``
   * - model_s21
     - at most 0.5 dB
     - 0.03294
     - 0.03984
     - 0.05022
     - 0.02866
     - 0.05022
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
     - 3.93
     - not run
     - not run
     - not run
     - 3.93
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
     - 15.31
     - not run
     - not run
     - not run
     - 15.31
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - function
     - at least 11 dB
     - 15.31
     - 16.4
     - 16.87
     - 14.95
     - 14.95
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - s21_stretch (stretch)
     - at least 14 dB
     - 15.31
     - not run
     - not run
     - not run
     - 15.31
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - nf_stretch (stretch)
     - at most 3.5 dB
     - 2.779
     - not run
     - not run
     - not run
     - 2.779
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
     - 0.01224
     - not run
     - not run
     - not run
     - 0.01224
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
     - 0.0009085
     - 0.002498
     - 0.0004393
     - 0.0007126
     - 0.002498
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - pd_current_hot
     - at most 1 uA
     - 0.01006
     - 0.00308
     - not run
     - 0.05066
     - 0.05066
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_code_s21
     - at most 0.5 dB
     - 0.06434
     - 0.06435
     - 0.04897
     - 0.06373
     - 0.06435
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_band
     - at most 1 dB
     - 0.04588
     - 0.05465
     - 0.06342
     - 0.03507
     - 0.06342
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_p1db
     - at most 1 dB
     - 0.1625
     - 0.2318
     - 0.006094
     - 0.833
     - 0.833
     - model against the schematic sweep
     - ``signoff run signoff/lna.toml``
   * - model_settle
     - at most 0.1
     - 0.002181
     - 0.001423
     - 0.001222
     - 0.00457
     - 0.00457
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_k
     - at least 1
     - 1.911
     - 1.886
     - 1.656
     - 1.508
     - 1.508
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
     - 1.684
     - 1.707
     - 1.676
     - 1.888
     - 1.888
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_s11
     - at most -7 dB
     - -18.51
     - -19.31
     - -18.16
     - -14.75
     - -14.75
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_s21
     - at least 11 dB
     - 12.9
     - 13.69
     - 14.02
     - 12.57
     - 12.57
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - package_nf
     - at most 4.5 dB
     - 3.356
     - 3.91
     - 2.731
     - 2.597
     - 3.91
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - core_s11
     - at most -7 dB
     - -14.67
     - -16.2
     - -15.57
     - -12.74
     - -12.74
     - extracted core
     - ``signoff run signoff/lna_core.toml``
   * - dac_steps
     - at most 0.5
     - 0.292
     - 0.0104
     - 0.168
     - 0.3139
     - 0.3139
     - extracted bias
     - ``signoff run signoff/lna_bias.toml``
   * - follower_s21
     - at least 11 dB
     - 14.94
     - 16.03
     - 16.49
     - 14.6
     - 14.6
     - extracted follower
     - ``signoff run signoff/lna_sf.toml``
   * - macro_s11
     - at most -7 dB
     - -14.67
     - -16.21
     - -15.57
     - -12.72
     - -12.72
     - extracted macro
     - ``signoff run signoff/lna_macro.toml``
