[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 60.0
unit = "dB"

[[spec]]
name = "swing"
figure = "amp.swing_mv"
min = -2.0
max = 2.0
unit = "mV"
at = {level = [0.4, 0.6]}

[[spec]]
name = "swing_stretch"
figure = "amp.swing_mv"
min = -1.0
max = 1.0
unit = "mV"
at = {level = [0.4, 0.6]}
stretch = true

[[spec]]
name = "current"
figure = "amp.idd_ua"
max = 200.0
unit = "uA"

[[spec]]
name = "output_level"
figure = "amp.out_v"
unit = "V"
stretch = true
