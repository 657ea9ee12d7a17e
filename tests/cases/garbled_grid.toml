# Garbled sweep grid for the grid reader test
kit = "sky130A"
[family.g5v0d10v5
vgs_stop = 5.0
