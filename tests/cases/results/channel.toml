include = "tests/cases/results/channel.limits.toml"

[[spec]]
name = "ratio"
figure = "bench.ratio"
min = 7.92
max = 8.08

[[spec]]
name = "model"
figure = "model.agreement_k"
max = 0.2
unit = "K"

[[spec]]
name = "settled"
figure = "bench.unsettled_k"
max = 0.02
unit = "K"

[[spec]]
name = "ripple"
figure = "ripple.shift_k"
max = 0.1
corners = ["tt"]
unit = "K"
