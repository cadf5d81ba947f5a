include = "limits.toml"

[[spec]]
name = "after"
figure = "wake.after_mv"
max = 2.0
unit = "mV"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
stretch = true
unit = "deg"
