# Garbled sizes file for the reader test
kit = "sky130A"
[device.buffer_n
w = 1.0
