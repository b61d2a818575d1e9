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
