[[spec]]
name = "mag_gain"
about = "magnitude gain"
figure = "channel.mag_gain"
min = 0.9
max = 1.1
unit = "V/V"

[[spec]]
name = "model_agreement"
about = "model against transistors"
figure = "model.model_err_pct"
max = 5
unit = "%"
