kit = "ihp-sg13g2"
bits = 4
fs_hz = 500e6
full_scale_v = 0.0
vcm_v = 0.7
vdd_v = 1.2
