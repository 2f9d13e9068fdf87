# Made-up configuration with the four locked corners and one crossing, for the results table's tests
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_hot"

[[corner]]
name = "ff_hot_1v62"

[[spec]]
name = "settled"
figure = "bench.unsettled_k"
max = 0.02
unit = "K"

[[spec]]
name = "error"
figure = "bench.error_k"
max = 0.5
unit = "K"
