kind = "models"

[[corner]]
name = "tt"
vdd = 1.2

[[corner]]
name = "ss_cold"          # lowest supply
vdd = 1.08

[[corner]]
name = "ss_hot"
vdd = 1.08

[[corner]]
name = "ff_cold"
vdd = 1.32

[[spec]]
name = "s11"
figure = "s11.s11_db"
max = -7
unit = "dB"

[[spec]]
name = "iq_phase"
max = 3
samples = 20
corners = ["ss_cold", "ss_hot"]

[[spec]]
name = "iip3"
min = -20          # dBm
corners = ["ss_cold", "ss_hot"]
