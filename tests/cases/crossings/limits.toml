# Corners for the crossing table's tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { vdd_lane = 0.70, rscale = 1.0, cscale = 1.0, cwire = 0.15e-15, vt_sigma_fin = 0.020 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = { vdd_lane = 0.665, rscale = 1.15, cscale = 1.15, cwire = 0.15e-15, vt_sigma_fin = 0.020 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.665
temp = -20
params = { vdd_lane = 0.665, rscale = 1.15, cscale = 1.15, cwire = 0.15e-15, vt_sigma_fin = 0.020 }

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 0.735
temp = 105
params = { vdd_lane = 0.735, rscale = 0.85, cscale = 0.85, cwire = 0.15e-15, vt_sigma_fin = 0.020 }
