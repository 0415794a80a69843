[[spec]]
name = "iq_phase"
figure = "iq.phase_err_deg"
max = 3
unit = "deg"

[[spec]]
name = "nf"
max = 7

[[spec]]
name = "iq_gain"
max = 0.5            # dB
