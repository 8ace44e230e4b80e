# Limits of the datasheet table's test case
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 60
unit = "dB"
about = "Open-loop gain"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 30
unit = "nV/rtHz"
about = "Noise at 100 kHz"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
min = -20
max = 20
unit = "mV"
about = "Untrimmed offset, mean plus and minus three sigma"
samples = 3
statistic = "3sigma"

[[spec]]
name = "model_settling"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "Model settling against the transistors"

[[spec]]
name = "drift"
figure = "drift.drift_uv_per_c"
max = 5
unit = "uV/C"
about = "Offset drift"
stretch = true
