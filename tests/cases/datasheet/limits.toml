# tests/test_datasheet.py: rows of every kind the datasheet's table prints (min, max, a window, a
# mismatch row at tt alone, a model row, a pending row, a stretch row).
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.26
temp = 105

[[spec]]
name = "gain"
figure = "gain.cg_db"
min = 3
unit = "dB"

[[spec]]
name = "vcb"
figure = "gain.vcb_v"
max = 1.6
unit = "V"

[[spec]]
name = "window"
figure = "gain.e_v"
min = 0.45
max = 0.55
unit = "V"

[[spec]]
name = "trip_mc"
figure = "gain.trip_mv"
min = -0.33
max = 0.33
unit = "mV"
samples = 3
corners = ["tt"]

[[spec]]
name = "leak"
figure = "model.leak_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "later"
figure = "model.oip3_dbm"
min = 4
unit = "dBm"

[[spec]]
name = "wide"
figure = "model.irr_db"
min = 30
unit = "dB"
stretch = true
corners = ["tt"]
