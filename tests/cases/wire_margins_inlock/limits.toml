# One corner and two in-lock rows of the sign-off limits, for the wire-margin tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[spec]]
name = "ref_spur"
figure = "inlock.ref_spur_dbc"
max = -32
unit = "dBc"
at = { divide = [14, 16, 18] }

[[spec]]
name = "power"
figure = "inlock.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
at = { divide = [14, 16, 18] }
