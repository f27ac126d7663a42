* offset bench of the flash comparators: trip points by bisection of clocked decisions
* written by herds size flash; rebuild instead of editing

.param vcm=0.7 ibias=7.14979e-06

vvdd vdd 0 {vdd}
vvss vss 0 0
* the tails' mirror input, as in the flash cell, on a bias current
xbias vbias vbias vss vss sg13_lv_nmos w=7.46u l=2u ng=1 m=1
ivbias vdd vbias {ibias}
vclk clk 0 pulse(0 {vdd} 1e-10 2e-11 2e-11 9.8e-10 2e-09)

* comparator 1, at the low tap
xc01 vin_p_c01 vin_n_c01 vref_p_c01 vref_n_c01 clk vbias q_c01 qb_c01 vdd vss flash_comparator
vvref_p_c01 vref_p_c01 0 0.525
vvref_n_c01 vref_n_c01 0 0.875
vvin_p_c01 vin_p_c01 0 0.525
vvin_n_c01 vin_n_c01 0 0.875
.nodeset v(q_c01)=0 v(qb_c01)={vdd}

* comparator 8, at the mid tap
xc08 vin_p_c08 vin_n_c08 vref_p_c08 vref_n_c08 clk vbias q_c08 qb_c08 vdd vss flash_comparator
vvref_p_c08 vref_p_c08 0 0.7
vvref_n_c08 vref_n_c08 0 0.7
vvin_p_c08 vin_p_c08 0 0.7
vvin_n_c08 vin_n_c08 0 0.7
.nodeset v(q_c08)=0 v(qb_c08)={vdd}

* comparator 15, at the high tap
xc15 vin_p_c15 vin_n_c15 vref_p_c15 vref_n_c15 clk vbias q_c15 qb_c15 vdd vss flash_comparator
vvref_p_c15 vref_p_c15 0 0.875
vvref_n_c15 vref_n_c15 0 0.525
vvin_p_c15 vin_p_c15 0 0.875
vvin_n_c15 vin_n_c15 0 0.525
.nodeset v(q_c15)=0 v(qb_c15)={vdd}

.control
let low_c01 = -0.1
let high_c01 = 0.1
let moves_low_c01 = 0
let moves_high_c01 = 0
let low_c08 = -0.1
let high_c08 = 0.1
let moves_low_c08 = 0
let moves_high_c08 = 0
let low_c15 = -0.1
let high_c15 = 0.1
let moves_low_c15 = 0
let moves_high_c15 = 0
repeat 10
let middle_c01 = (low_c01 + high_c01) / 2
alter vvin_p_c01 dc = 0.7 + (-0.35 + middle_c01) / 2
alter vvin_n_c01 dc = 0.7 - (-0.35 + middle_c01) / 2
let middle_c08 = (low_c08 + high_c08) / 2
alter vvin_p_c08 dc = 0.7 + (0 + middle_c08) / 2
alter vvin_n_c08 dc = 0.7 - (0 + middle_c08) / 2
let middle_c15 = (low_c15 + high_c15) / 2
alter vvin_p_c15 dc = 0.7 + (0.35 + middle_c15) / 2
alter vvin_n_c15 dc = 0.7 - (0.35 + middle_c15) / 2
tran 5e-12 1e-09
meas tran decision_c01 find v(q_c01) at=1e-09
if decision_c01 > 0.6
let high_c01 = middle_c01
let moves_high_c01 = moves_high_c01 + 1
else
let low_c01 = middle_c01
let moves_low_c01 = moves_low_c01 + 1
end
meas tran decision_c08 find v(q_c08) at=1e-09
if decision_c08 > 0.6
let high_c08 = middle_c08
let moves_high_c08 = moves_high_c08 + 1
else
let low_c08 = middle_c08
let moves_low_c08 = moves_low_c08 + 1
end
meas tran decision_c15 find v(q_c15) at=1e-09
if decision_c15 > 0.6
let high_c15 = middle_c15
let moves_high_c15 = moves_high_c15 + 1
else
let low_c15 = middle_c15
let moves_low_c15 = moves_low_c15 + 1
end
end
print low_c01
print high_c01
print moves_low_c01
print moves_high_c01
print low_c08
print high_c08
print moves_low_c08
print moves_high_c08
print low_c15
print high_c15
print moves_low_c15
print moves_high_c15
let lsb = 0.05
print lsb
let comparator_low = 1
print comparator_low
let predicted_low_lsb = 0.150464
print predicted_low_lsb
let comparator_mid = 8
print comparator_mid
let predicted_mid_lsb = 0.148976
print predicted_mid_lsb
let comparator_high = 15
print comparator_high
let predicted_high_lsb = 0.150464
print predicted_high_lsb
let offset_comparator = 1
print offset_comparator
.endc
.end
