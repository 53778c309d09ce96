# Crossing of the table test

include = ["tests/cases/crossings/crossings.limits.toml"]

[[corner]]
name = "ff_hot_plow"
process = "ff"
vdd = 1.7
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "trim_agreement"
figure = "trim.code_difference"
max = 0
corners = ["tt"]
reason = "an own row of the table test"
