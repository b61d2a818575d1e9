kind = "models"

[[spec]]
name = "db_linear_range"
figure = "gain_sweep.range_db"
min = 30
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 8
unit = "nV/rtHz"

[[spec]]
name = "db_linear_range_mismatch"
figure = "gain_sweep.range_db"
min = 30
unit = "dB"
samples = 3

[[spec]]
name = "model_agreement"
figure = "model.error_db"
max = 0.3
unit = "dB"
