* noise bench of the VM: DC resistance per side at full code, for the receiver's noise model
* written by herds benches for 5 segments; rebuild instead of editing

.param vcm=0.15 swing=0.01

xdut rf_p rf_n lo_0 lo_90 lo_180 lo_270 en code_i0 code_i1 code_i2 code_i3 code_i4 code_q0 code_q1 code_q2 code_q3 code_q4 vg_ip vg_qp vg_in vg_qn vdd_lo vdd vss vm
vvdd vdd 0 {vdd}
vvdd_lo vdd_lo 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
vrf_p rf_p 0 {vcm + swing / 2}
vrf_n rf_n 0 {vcm - swing / 2}
vvg_ip vg_ip 0 {vcm}
vvg_qp vg_qp 0 {vcm}
vvg_in vg_in 0 {vcm}
vvg_qn vg_qn 0 {vcm}
vlo_0 lo_0 0 {1 * vdd}
vlo_90 lo_90 0 {0 * vdd}
vlo_180 lo_180 0 {0 * vdd}
vlo_270 lo_270 0 {1 * vdd}
vcode_i0 code_i0 0 {vdd}
vcode_q0 code_q0 0 {vdd}
vcode_i1 code_i1 0 {vdd}
vcode_q1 code_q1 0 {vdd}
vcode_i2 code_i2 0 {vdd}
vcode_q2 code_q2 0 {vdd}
vcode_i3 code_i3 0 {vdd}
vcode_q3 code_q3 0 {vdd}
vcode_i4 code_i4 0 {vdd}
vcode_q4 code_q4 0 {vdd}

.control
option klu rshunt=1e12
op
let side_ohm = 0.005 / i(vvg_ip)
print side_ohm
let other_side_ohm = -0.005 / i(vvg_in)
print other_side_ohm
.endc
.end
