# Made-up configuration with three of the four locked corners, for the results table's tests
kind = "analog"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "margin"
figure = "bench.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "fit"
figure = "bench.fit_k"
max = 0.05
unit = "K"

[[spec]]
name = "fit_stretch"
figure = "model.fit_k"
max = 0.02
stretch = true
unit = "K"

[[spec]]
name = "spread"
figure = "bench.slope"
statistic = "sigma/mean"
max = 0.003333
corners = ["tt"]
unit = "mV/K"

[[spec]]
name = "agreement"
figure = "model.agreement_k"
max = 0.2
at = {temp = 27}
unit = "K"

[[spec]]
name = "swing"
figure = "bench.swing_mv"
min = 400
at = {temp = [-40, 125]}
unit = "mV"
