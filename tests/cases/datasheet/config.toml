include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "match"
figure = "block.match_pct"
min = -0.5
max = 0.5
unit = "%"

[[spec]]
name = "branch"
figure = "block.branch_ua"
min = 0.5
unit = "uA"

[[spec]]
name = "spread"
figure = "block.spread_db"
unit = "dB"
samples = 3
statistic = "sigma"
stretch = true

[[spec]]
name = "model_range"
figure = "model.model_range_db"
min = 30
unit = "dB"
stretch = true

[[spec]]
name = "model_noise"
figure = "model.vn_nv"
max = 8
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "split_balance"
figure = "model.split_balance_db"
unit = "dB"
stretch = true
