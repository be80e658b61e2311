# Two corners and a few rows of the sign-off limits, for the wire-margin tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105

[[spec]]
name = "range_low"
figure = "ring.f_min_ghz"
max = 3.5
unit = "GHz"

[[spec]]
name = "band_overlap"
figure = "ring.overlap_min_pct"
min = 3
unit = "%"

[[spec]]
name = "bandwidth_low"
figure = "model.bandwidth_min_mhz"
min = 5
unit = "MHz"

[[spec]]
name = "peaking"
figure = "model.peaking_db"
max = 1.5
unit = "dB"

[[spec]]
name = "random_jitter"
figure = "model.rj_rms_ps"
max = 4
unit = "ps"
corners = ["tt"]

[[spec]]
name = "random_jitter_stretch"
figure = "model.rj_rms_ps"
max = 3
unit = "ps"
stretch = true
corners = ["tt"]

[[spec]]
name = "ref_spur"
figure = "inlock.ref_spur_dbc"
max = -32
unit = "dBc"
