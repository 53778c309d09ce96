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
     - 15.16
     - 16.25
     - 16.72
     - 14.79
     - 14.79
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - s11
     - at most -7 dB
     - -13.31
     - -14.49
     - -13.99
     - -11.79
     - -11.79
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - k_min
     - at least 1
     - 22.02
     - 20.67
     - 19.5
     - 28.12
     - 19.5
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - delta_max
     - at most 1
     - 0.9777
     - 0.9763
     - 0.9766
     - 0.9784
     - 0.9784
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - nf
     - at most 4.5 dB
     - 2.849
     - 3.335
     - 2.215
     - 2.146
     - 3.335
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - iip3
     - at least -12 dBm
     - -3.673
     - -5.081
     - -5.271
     - -3.73
     - -5.271
     - model, a1 and a3 from the schematic sweep
     - ``signoff run signoff/lna.toml``
   * - model_s21
     - at most 0.5 dB
     - 0.03662
     - 0.04438
     - 0.05395
     - 0.03096
     - 0.05395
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
     - 4.075
     - not run
     - not run
     - not run
     - 4.075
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
     - 531.5
     - 571.8
     - 597.2
     - 503.5
     - 597.2
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - function_tt
     - at least 11 dB
     - 15.14
     - not run
     - not run
     - not run
     - 15.14
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - function
     - at least 11 dB
     - 15.14
     - 16.23
     - 16.7
     - 14.78
     - 14.78
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - s21_stretch (stretch)
     - at least 14 dB
     - 15.14
     - not run
     - not run
     - not run
     - 15.14
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - nf_stretch (stretch)
     - at most 3.5 dB
     - 2.849
     - not run
     - not run
     - not run
     - 2.849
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
     - 0.01499
     - not run
     - not run
     - not run
     - 0.01499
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
     - 0.0004392
     - 0.0007126
     - 0.002498
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - pd_current_hot
     - at most 1 uA
     - 0.01006
     - 0.00308
     - 0.00308
     - 0.05066
     - 0.05066
     - extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_code_s21
     - at most 0.5 dB
     - 0.06087
     - 0.05974
     - 0.05268
     - 0.06108
     - 0.06108
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_band
     - at most 1 dB
     - 0.04626
     - 0.05546
     - 0.0638
     - 0.03497
     - 0.0638
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - model_p1db
     - at most 1 dB
     - 0.1219
     - 0.2974
     - 0.04923
     - 0.8454
     - 0.8454
     - model against the schematic sweep
     - ``signoff run signoff/lna.toml``
   * - model_settle
     - at most 0.1
     - 0.002213
     - 0.001394
     - 0.00127
     - 0.004527
     - 0.004527
     - model against the extracted macro
     - ``signoff run signoff/lna.toml``
   * - core_s11
     - at most -7 dB
     - -13.31
     - -14.49
     - -13.99
     - -11.8
     - -11.8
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
     - 14.89
     - 15.97
     - 16.43
     - 14.55
     - 14.55
     - extracted follower
     - ``signoff run signoff/lna_sf.toml``
   * - macro_s11
     - at most -7 dB
     - -13.31
     - -14.49
     - -13.99
     - -11.79
     - -11.79
     - extracted macro
     - ``signoff run signoff/lna_macro.toml``
