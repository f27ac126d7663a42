kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"

# binding rows

[[spec]]
name = "sic"
figure = "weights.sic_db"
min = 25
unit = "dB"
about = "worst-case resolution-limited self-interference cancellation over every code"
at = {temp = [-40, 27]}

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = 10
unit = "dBm"
about = "in-band IIP3 at full code, 2.4 GHz LO, ideal virtual grounds"
at = {temp = [-40, 27]}

[[spec]]
name = "weight_error"
figure = "mismatch.weight_error_lsb"
max = 0.5
unit = "LSB"
about = "worst slice-weight error, every one of 3 fixed-seed Monte Carlo samples"
samples = 3
at = {temp = [-40, 27]}

[[spec]]
name = "gain_spread"
figure = "weights.gain_spread_db"
max = 0.3
unit = "dB"
about = "full-code gain spread across the four rotator quadrants"
at = {temp = [-40, 27]}

[[spec]]
name = "lo_current"
figure = "twotone.lo_current_ma"
max = 10
unit = "mA"
about = "LO-driver supply current at 2.4 GHz"
at = {temp = [-40, 27]}

[[spec]]
name = "area"
figure = "vm.area_um2"
max = 80000
unit = "um2"
about = "VM area, 0.08 mm2"

[[spec]]
name = "lo_duty"
figure = "twotone.lo_duty_pct"
min = 20
unit = "%"
about = "share of the LO period that the narrowest of the four mixer phases spends above half the supply (25%-duty four-phase LO)"
at = {temp = [-40, 27]}

[[spec]]
name = "lo_overlap"
figure = "twotone.lo_overlap_ps"
max = 4
unit = "ps"
about = "longest time that two adjacent mixer phases are both above half the supply in one LO period"
at = {temp = [-40, 27]}

# stretch rows

[[spec]]
name = "iip3_stretch"
figure = "twotone.iip3_dbm"
min = 20
unit = "dBm"
about = "in-band IIP3 at full code, 2.4 GHz LO, ideal virtual grounds"
stretch = true
at = {temp = [-40, 27]}

[[spec]]
name = "added_noise"
figure = "noise.added_nf_db"
unit = "dB"
about = "noise figure that the VM adds to the receiver at full code"
stretch = true
at = {temp = [-40, 27]}
