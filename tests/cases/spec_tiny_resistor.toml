kit = "ihp-sg13g2"
slices = 31
lo_hz = 2.4e9
vcm_v = 0.2

[slice]
rm_w_um = 0.001
rm_l_um = 2.8
switch_w_um = 1.9
switch_l_um = 0.13
