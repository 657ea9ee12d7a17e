# Sizes for a kit this tool does not know, for the reader test
# sizes.toml    Hand sizing of the stimulus current driver
# ------------------------------------------------------------------------------
# First hand sizing from the architecture's numbers. The optimiser replaces it.
# Widths and lengths in um, one finger each; m is the number of parallel devices.

kit   = "nokit"
block = "stim_driver"
stage = "hand"

# ---- Input buffer ------------------------------------------------------------
[device.buffer_n]
w = 1.0
l = 0.5

[device.buffer_p]
w = 2.0
l = 0.5

# ---- Reference mirror --------------------------------------------------------
# Self-cascode pair: the upper device is the cascode, the lower one sets the
# ratio. The output pair is ratio copies of the input pair.
[device.mirror_top]
w = 20.0
l = 2.0

[device.mirror_bottom]
w = 10.0
l = 10.0

[device.mirror_switch]
w = 1.0
l = 0.5

[mirror]
ratio = 4
bias_ratio = 1

# ---- Sink stack --------------------------------------------------------------
[device.sink]
w = 4.0
l = 0.5

[device.bias_sink]
w = 2.0
l = 0.5

# ---- PMOS mirror and output branch -------------------------------------------
[device.pmos_mirror]
w = 10.0
l = 4.0

[device.pmos_cascode]
w = 10.0
l = 1.0

[device.output_protect]
w = 10.0
l = 0.5
m = 4

[output]
diode_m  = 4
output_m = 16

# ---- Cascode bias ------------------------------------------------------------
[device.bias_top]
w = 1.0
l = 2.0

[device.bias_bottom]
w = 5.0
l = 1.0

# ---- Gate pull-up and level shifter ------------------------------------------
[device.pullup]
w = 2.0
l = 0.5

[device.shifter_switch]
w = 0.5
l = 4.0

[device.shifter_protect]
w = 1.0
l = 0.5

[device.shifter_load]
w = 1.0
l = 1.0

# ---- Pull-down stack ---------------------------------------------------------
[device.pulldown]
w = 2.0
l = 0.5

# ---- Ladder ------------------------------------------------------------------
[device.ladder]
w = 0.5
l = 20.0

[ladder]
depth    = 2
cap_w    = 10.0
cap_l    = 10.0

# ---- Sense resistor ----------------------------------------------------------
[sense]
model = "res_high_po_0p35"
l     = 2.2
