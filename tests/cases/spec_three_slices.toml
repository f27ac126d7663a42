kit = "ihp-sg13g2"
slices = 3
lo_hz = 2.4e9
vcm_v = 0.15
# the 31-slice VM's slice, 1550 Ohm a side, in a VM of three
r_total_ohm = 516.6666666666666
switch_share = 0.3
rotator_share = 0.05
lo_driver = "nand2_3"
