kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.375
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 2.625
temp = 125

[[spec]]
name = "gain"
figure = "ac.gain_kohm"
min = 2.0
unit = "kOhm"

[[spec]]
name = "current"
figure = "eye.idd_ma"
max = 20
unit = "mA"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -2.0
max = 2.0
unit = "mV"

[[spec]]
name = "errors"
figure = "eye.bit_errors"
max = 0

[[spec]]
name = "model_wake"
figure = "model.wake_err_pct"
max = 20
unit = "%"

[[spec]]
name = "model_eye"
figure = "model_prbs15.eye_mv"
min = 300
unit = "mV"
stretch = true

[[spec]]
name = "area"
figure = "core.area_um2"
stretch = true
unit = "um2"
