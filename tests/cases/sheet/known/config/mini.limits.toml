kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a test case of the results table"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 125

[[spec]]
name = "gain"
figure = "block.gain"
min = 2
unit = "ratio"
about = "gain of the block; transistors"

[[spec]]
name = "leak"
figure = "block.leak_ua"
max = 40
unit = "uA"
about = "leakage of the block | both pins; transistors"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -4
max = 4
unit = "mV"
samples = 40
statistic = "3sigma"
corners = ["slow"]
reason = "offset is held at the slow corner"
about = "offset, 3 sigma over 40 samples; transistors"

[[spec]]
name = "dnl"
figure = "model.dnl_lsb"
max = 1
unit = "LSB"
corners = ["slow"]
reason = "linearity is held at the slow corner"
about = "largest DNL magnitude; model"
