# The model rows of signoff/modulator.limits.toml, gbw_model without its at
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gm_model"
figure = "gm_model.error_pct"
max = 15
at = {temp = [-40, 27, 85], vdd = [1.62, 1.8, 1.95]}

[[spec]]
name = "gbw_model"
figure = "gbw_model.error_pct"
max = 15
