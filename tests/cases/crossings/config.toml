# The amplifier's own headroom rows beside the included limits, and a row of another cell
include = "tests/cases/crossings/limits.toml"

[[cell]]
name = "baseband_amp"
layout = ""

[[spec]]
name = "pair_tail_headroom"
figure = "pair_dc.tail_low_v"
min = 0.30
cell = "pair_cascode"

[[spec]]
name = "headroom_margin"
figure = "headroom.margin_mv"
min = 50
cell = "baseband_amp"
at = {cload = "1p"}

[[spec]]
name = "headroom_hot"
figure = "headroom.margin_mv"
min = 50
cell = "baseband_amp"
at = {temp = [125], vdd = [3.0, 3.6], cload = "1p"}

[[spec]]
name = "headroom_tt"
figure = "headroom.margin_mv"
min = 50
cell = "baseband_amp"
at = {corner = "tt", cload = "1p"}

[[spec]]
name = "gbw_light"
figure = "openloop.gbw_khz"
min = 300
cell = "baseband_amp"
at = {cload = "0.5p"}
