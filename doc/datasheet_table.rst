.. Written by doc/datasheet_table.py from the sign-off runs of 2026-12-22; do not edit.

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
     - 15.32
     - 16.3
     - 16.97
     - 15.3
     - 15.3
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - s11
     - at most -7 dB
     - -13.39
     - -14.79
     - -14.17
     - -11.53
     - -11.53
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - k_min
     - at least 1
     - 22.87
     - 22.17
     - 20.29
     - 27.14
     - 20.29
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - delta_max
     - at most 1
     - 0.9778
     - 0.9766
     - 0.9772
     - 0.9786
     - 0.9786
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - nf
     - at most 4.5 dB
     - 2.734
     - 3.182
     - 2.098
     - 2.033
     - 3.182
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - iip3
     - at least -12 dBm
     - -3.688
     - -4.273
     - -5.226
     - -4.012
     - -5.226
     - model, a1 and a3 from the schematic sweep
     - ``signoff run signoff/lna.toml``
   * - model_s21
     - at most 0.5 dB
     - 0.02753
     - 0.03914
     - 0.04679
     - 0.02349
     - 0.04679
     - model against the extracted core and bias
     - ``signoff run signoff/lna.toml``
   * - core_current
     - 3.84 to 4.16 mA
     - 3.98
     - not run
     - 4.035
     - 3.97
     - 4.035
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - core_current_mismatch
     - 3.84 to 4.16 mA
     - 3.931
     - not run
     - not run
     - not run
     - 3.931
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - supply_current
     - at most 13 mA
     - 12.71
     - not run
     - not run
     - not run
     - 12.71
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - settle
     - at most 1000 ns
     - 521.5
     - 559.5
     - 583.6
     - 495.3
     - 583.6
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - function_tt
     - at least 11 dB
     - 15.3
     - not run
     - not run
     - not run
     - 15.3
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - function
     - at least 11 dB
     - 15.3
     - 16.27
     - 16.95
     - 15.29
     - 15.29
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - s21_stretch (stretch)
     - at least 14 dB
     - 15.3
     - not run
     - not run
     - not run
     - 15.3
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - nf_stretch (stretch)
     - at most 3.5 dB
     - 2.734
     - not run
     - not run
     - not run
     - 2.734
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - trim_agreement
     - at most 0
     - 0
     - not run
     - 0
     - 0
     - 0
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - untrimmed_k_mismatch
     - at most 0.01666
     - 0.0128
     - not run
     - not run
     - not run
     - 0.0128
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - untrimmed_k_process
     - 0.99 to 1.03
     - 1.006
     - not run
     - 1.011
     - 1.004
     - 1.004
     - extracted core and bias, schematic follower
     - ``signoff run signoff/lna.toml``
   * - core_s11
     - at most -7 dB
     - -13.41
     - -14.81
     - -14.2
     - -11.55
     - -11.55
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
