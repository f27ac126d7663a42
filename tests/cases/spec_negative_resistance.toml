kit = "ihp-sg13g2"
slices = 31
lo_hz = 2.4e9
vcm_v = 0.2
r_total_ohm = -50.0
switch_share = 0.4
rotator_share = 0.05
lo_driver = "nand2_3"
