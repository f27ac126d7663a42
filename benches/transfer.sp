* transfer bench of the flash ADC: a slow ramp over the full scale at the sample rate
* written by herds size flash; rebuild instead of editing

.param vcm=0.7 ibias=7.14979e-06 span=0.4

xdut vin_p vin_n vrefp vrefn clk vbias b_0 b_1 b_2 b_3 vdd vss flash
vvdd vdd 0 {vdd}
vvss vss 0 0
ivbias vdd vbias {ibias}
vvrefp vrefp 0 {vcm + span / 2}
vvrefn vrefn 0 {vcm - span / 2}
vvin_p vin_p 0 pwl(0 {vcm + -0.20234375} 1e-09 {vcm + -0.20234375} 5.17e-07 {vcm + 0.20078125})
vvin_n vin_n 0 pwl(0 {vcm - -0.20234375} 1e-09 {vcm - -0.20234375} 5.17e-07 {vcm - 0.20078125})
vclk clk 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 9.8e-10 2e-09)

.control
set wr_singlescale
set wr_vecnames
tran 1e-10 5.17e-07 0 1e-10
wrdata codes.txt v(b_0) v(b_1) v(b_2) v(b_3)
meas tran supply find v(vdd) at=1e-09
let period = 2e-09
print period
let ramp_start = -0.4046875
print ramp_start
let ramp_step = 0.003125
print ramp_step
let samples = 258
print samples
let lsb = 0.05
print lsb
let bits = 4
print bits
.endc
.end
