# Sweep grid of one device at one corner, for the sweep tests
kit = "sky130A"

[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[family.g5v0d10v5]
vgs_stop = 5.0
vgs_step = 0.5
vds_stop = 5.0
vds_step = 1.0
vsb      = [0.0, 1.0]

[device.nfet_g5v0d10v5]
family = "g5v0d10v5"
w      = 10.0
l      = [0.5, 1.0]
