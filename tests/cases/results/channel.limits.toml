# Made-up limits for the results table's tests
kind = "models"

[[spec]]
name = "error"
figure = "bench.error_k"
max = 0.5
unit = "K"

[[spec]]
name = "margin"
figure = "bench.pm_deg"
min = 60
unit = "deg"
