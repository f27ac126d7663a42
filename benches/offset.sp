* offset bench of the flash comparator: trip point by bisection of clocked decisions
* written by herds size flash; rebuild instead of editing

.param vcm=0.7 ibias=7.14979e-06

xdut vin_p vin_n vref_p vref_n clk vbias q qb vdd vss flash_comparator
vvdd vdd 0 {vdd}
vvss vss 0 0
* the tails' mirror input, as in the flash cell, on a bias current
xbias vbias vbias vss vss sg13_lv_nmos w=7.46u l=2u ng=1 m=1
ivbias vdd vbias {ibias}
vvref_p vref_p 0 {vcm}
vvref_n vref_n 0 {vcm}
vvin_p vin_p 0 {vcm}
vvin_n vin_n 0 {vcm}
vclk clk 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 9.8e-10 2e-09)
.nodeset v(q)=0 v(qb)={vdd}

.control
let low = -0.1
let high = 0.1
let moves_low = 0
let moves_high = 0
repeat 12
let middle = (low + high) / 2
alter vvin_p dc = 0.7 + middle / 2
alter vvin_n dc = 0.7 - middle / 2
tran 5e-12 2e-09
meas tran decision find v(q) at=1.9e-09
if decision > 0.6
let high = middle
let moves_high = moves_high + 1
else
let low = middle
let moves_low = moves_low + 1
end
end
print low
print high
print moves_low
print moves_high
let lsb = 0.05
print lsb
.endc
.end
