kind = "models"
kit = "ihp-sg13g2"

[[bench]]
name = "margin"
deck = "margin.sp"

[[bench]]
name = "split"
deck = "split.sp"

[[bench]]
name = "sequence"
deck = "sequence.sp"

[[spec]]
name = "margin_row"
about = "Margin, mean minus 3 sigma"
figure = "margin.margin_mv"
unit = "mV"
min = 60
samples = 30
statistic = "3sigma"

[[spec]]
name = "margin_stretch"
about = "Margin, stretch"
figure = "margin.margin_mv"
unit = "mV"
min = 400
stretch = true

[[spec]]
name = "split_row"
about = "Split at sense enable"
figure = "split.split_mv"
unit = "mV"
min = 90

[[spec]]
name = "errors"
figure = "sequence.bit_errors"
unit = "bits"
max = 0
