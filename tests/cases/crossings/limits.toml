# Two binding rows and a stretch row of the amplifier

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "dc_gain"
figure = "openloop.gain_db"
min = 90
unit = "dB"
cell = "baseband_amp"
at = {cload = "1p"}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2
unit = "mV"
cell = "baseband_amp"
samples = 40
statistic = "sigma"
at = {cload = "1p"}

[[spec]]
name = "gain_high"
figure = "openloop.gain_db"
min = 120
unit = "dB"
cell = "baseband_amp"
stretch = true
at = {cload = "1p"}
