# Rows of the table test

[[spec]]
name = "s21"
figure = "s_params.s21_db"
min = 11
unit = "dB"
at = {iref_scale = [0.8, 1.2]}

[[spec]]
name = "s11"
figure = "s_params.s11_db"
max = -7
unit = "dB"

[[spec]]
name = "k_min"
figure = "s_params.k_min"
min = 1

[[spec]]
name = "delta_max"
figure = "s_params.delta_max"
max = 1

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4.5
unit = "dB"

[[spec]]
name = "core_current"
figure = "trim.core_current_ma"
min = 3.84
max = 4.16
unit = "mA"
at = {temp = 27, vdd = 1.8, iref_scale = [0.8, 1.0, 1.2]}

[[spec]]
name = "supply_current"
figure = "power_up.supply_current_ma"
max = 13
unit = "mA"
corners = ["tt"]
reason = "the specification sets this limit at the typical corner"

[[spec]]
name = "settle"
figure = "power_up.settle_ns"
max = 1000
unit = "ns"

[[spec]]
name = "function"
figure = "function.gain_db"
min = 11
unit = "dB"
