kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "headroom_mv"
figure = "op.headroom_min_mv"
min = 50
unit = "mV"
about = "Least vds - vdsat over every saturated transistor"
