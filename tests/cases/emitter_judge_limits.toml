kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125

[[spec]]
name = "iout"
cell = "stage_bias"
figure = "dc.iout_ma"
min = 7.2
max = 8.8
unit = "mA"
at = {temp = [27], vdd = [3.0, 3.6]}

[[spec]]
name = "ratio_typ"
cell = "stage_bias"
figure = "dc.ratio_dev_pct"
min = -3
max = 3
unit = "%"
corners = ["tt"]

[[spec]]
name = "ratio_all"
cell = "stage_bias"
figure = "dc.ratio_dev_pct"
min = -3
max = 3
unit = "%"
stretch = true
at = {temp = [27], vdd = [3.0, 3.6]}
