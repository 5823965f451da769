# Datasheet test limits
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "filter.gain_db"
min = -1.0
max = 1.0
unit = "dB"
about = "passband gain at 1 MHz"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 45.0
unit = "ns"
at = {temp = [-40, 85]}
about = "0.4 V differential step to 0.1 %"

[[spec]]
name = "thd_stretch"
figure = "model.thd_db"
max = -60.0
unit = "dB"
stretch = true
about = "1 MHz, 0.8 Vpp differential, model"
