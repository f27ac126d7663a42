* mismatch bench of the VM: one Monte Carlo sample, each side of the input alone
* written by herds benches for 5 segments; rebuild instead of editing

.param vcm=0.15 swing=0.01

xdut rf_p rf_n lo_0 lo_90 lo_180 lo_270 en code_i0 code_i1 code_i2 code_i3 code_i4 code_q0 code_q1 code_q2 code_q3 code_q4 vg_ip vg_qp vg_in vg_qn vdd_lo vdd vss vm
vvdd vdd 0 {vdd}
vvdd_lo vdd_lo 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
vvg_ip vg_ip 0 {vcm}
vvg_qp vg_qp 0 {vcm}
vvg_in vg_in 0 {vcm}
vvg_qn vg_qn 0 {vcm}
vstep step 0 0
brf_p rf_p 0 v = {vcm} + {swing} * pwl(v(step), 0, 0.5, 1, 0, 2, 0.5, 3, 0, 4, 0.5, 5, 0, 6, 0.5, 7, 0, 8, 0.5, 9, 0, 10, 0.5, 11, 0, 12, 0.5, 13, 0, 14, 0.5, 15, 0, 16, 0.5, 17, 0, 18, 0.5, 19, 0, 20, 0.5, 21, 0, 22, 0.5, 23, 0, 24, 0.5, 25, 0, 26, 0.5, 27, 0, 28, 0.5, 29, 0, 30, 0.5, 31, 0, 32, 0.5, 33, 0, 34, 0.5, 35, 0, 36, 0.5, 37, 0, 38, 0.5, 39, 0)
brf_n rf_n 0 v = {vcm} + {swing} * pwl(v(step), 0, 0, 1, -0.5, 2, 0, 3, -0.5, 4, 0, 5, -0.5, 6, 0, 7, -0.5, 8, 0, 9, -0.5, 10, 0, 11, -0.5, 12, 0, 13, -0.5, 14, 0, 15, -0.5, 16, 0, 17, -0.5, 18, 0, 19, -0.5, 20, 0, 21, -0.5, 22, 0, 23, -0.5, 24, 0, 25, -0.5, 26, 0, 27, -0.5, 28, 0, 29, -0.5, 30, 0, 31, -0.5, 32, 0, 33, -0.5, 34, 0, 35, -0.5, 36, 0, 37, -0.5, 38, 0, 39, -0.5)
blo_0 lo_0 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1, 7, 1, 8, 1, 9, 1, 10, 1, 11, 1, 12, 1, 13, 1, 14, 1, 15, 1, 16, 1, 17, 1, 18, 1, 19, 1, 20, 0, 21, 0, 22, 0, 23, 0, 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0)
blo_90 lo_90 0 v = {vdd} * pwl(v(step), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 1, 11, 1, 12, 1, 13, 1, 14, 1, 15, 1, 16, 1, 17, 1, 18, 1, 19, 1, 20, 1, 21, 1, 22, 1, 23, 1, 24, 1, 25, 1, 26, 1, 27, 1, 28, 1, 29, 1, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0)
blo_180 lo_180 0 v = {vdd} * pwl(v(step), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, 0, 20, 1, 21, 1, 22, 1, 23, 1, 24, 1, 25, 1, 26, 1, 27, 1, 28, 1, 29, 1, 30, 1, 31, 1, 32, 1, 33, 1, 34, 1, 35, 1, 36, 1, 37, 1, 38, 1, 39, 1)
blo_270 lo_270 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1, 7, 1, 8, 1, 9, 1, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0, 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 1, 31, 1, 32, 1, 33, 1, 34, 1, 35, 1, 36, 1, 37, 1, 38, 1, 39, 1)
bcode_i0 code_i0 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 0, 3, 0, 4, 0, 5, 0, 6, 1, 7, 1, 8, 0, 9, 0, 10, 1, 11, 1, 12, 0, 13, 0, 14, 0, 15, 0, 16, 1, 17, 1, 18, 0, 19, 0, 20, 1, 21, 1, 22, 0, 23, 0, 24, 0, 25, 0, 26, 1, 27, 1, 28, 0, 29, 0, 30, 1, 31, 1, 32, 0, 33, 0, 34, 0, 35, 0, 36, 1, 37, 1, 38, 0, 39, 0)
bcode_q0 code_q0 0 v = {vdd} * pwl(v(step), 0, 0, 1, 0, 2, 1, 3, 1, 4, 0, 5, 0, 6, 1, 7, 1, 8, 1, 9, 1, 10, 0, 11, 0, 12, 1, 13, 1, 14, 0, 15, 0, 16, 1, 17, 1, 18, 1, 19, 1, 20, 0, 21, 0, 22, 1, 23, 1, 24, 0, 25, 0, 26, 1, 27, 1, 28, 1, 29, 1, 30, 0, 31, 0, 32, 1, 33, 1, 34, 0, 35, 0, 36, 1, 37, 1, 38, 1, 39, 1)
bcode_i1 code_i1 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 0, 7, 0, 8, 0, 9, 0, 10, 1, 11, 1, 12, 1, 13, 1, 14, 1, 15, 1, 16, 0, 17, 0, 18, 0, 19, 0, 20, 1, 21, 1, 22, 1, 23, 1, 24, 1, 25, 1, 26, 0, 27, 0, 28, 0, 29, 0, 30, 1, 31, 1, 32, 1, 33, 1, 34, 1, 35, 1, 36, 0, 37, 0, 38, 0, 39, 0)
bcode_q1 code_q1 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 1, 3, 1, 4, 0, 5, 0, 6, 1, 7, 1, 8, 0, 9, 0, 10, 1, 11, 1, 12, 1, 13, 1, 14, 0, 15, 0, 16, 1, 17, 1, 18, 0, 19, 0, 20, 1, 21, 1, 22, 1, 23, 1, 24, 0, 25, 0, 26, 1, 27, 1, 28, 0, 29, 0, 30, 1, 31, 1, 32, 1, 33, 1, 34, 0, 35, 0, 36, 1, 37, 1, 38, 0, 39, 0)
bcode_i2 code_i2 0 v = {vdd} * pwl(v(step), 0, 0, 1, 0, 2, 1, 3, 1, 4, 0, 5, 0, 6, 1, 7, 1, 8, 1, 9, 1, 10, 0, 11, 0, 12, 1, 13, 1, 14, 0, 15, 0, 16, 1, 17, 1, 18, 1, 19, 1, 20, 0, 21, 0, 22, 1, 23, 1, 24, 0, 25, 0, 26, 1, 27, 1, 28, 1, 29, 1, 30, 0, 31, 0, 32, 1, 33, 1, 34, 0, 35, 0, 36, 1, 37, 1, 38, 1, 39, 1)
bcode_q2 code_q2 0 v = {vdd} * pwl(v(step), 0, 0, 1, 0, 2, 0, 3, 0, 4, 1, 5, 1, 6, 0, 7, 0, 8, 1, 9, 1, 10, 0, 11, 0, 12, 0, 13, 0, 14, 1, 15, 1, 16, 0, 17, 0, 18, 1, 19, 1, 20, 0, 21, 0, 22, 0, 23, 0, 24, 1, 25, 1, 26, 0, 27, 0, 28, 1, 29, 1, 30, 0, 31, 0, 32, 0, 33, 0, 34, 1, 35, 1, 36, 0, 37, 0, 38, 1, 39, 1)
bcode_i3 code_i3 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 1, 3, 1, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 1, 11, 1, 12, 1, 13, 1, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, 0, 20, 1, 21, 1, 22, 1, 23, 1, 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 1, 31, 1, 32, 1, 33, 1, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0)
bcode_q3 code_q3 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 0, 3, 0, 4, 1, 5, 1, 6, 0, 7, 0, 8, 1, 9, 1, 10, 1, 11, 1, 12, 0, 13, 0, 14, 1, 15, 1, 16, 0, 17, 0, 18, 1, 19, 1, 20, 1, 21, 1, 22, 0, 23, 0, 24, 1, 25, 1, 26, 0, 27, 0, 28, 1, 29, 1, 30, 1, 31, 1, 32, 0, 33, 0, 34, 1, 35, 1, 36, 0, 37, 0, 38, 1, 39, 1)
bcode_i4 code_i4 0 v = {vdd} * pwl(v(step), 0, 0, 1, 0, 2, 0, 3, 0, 4, 1, 5, 1, 6, 1, 7, 1, 8, 1, 9, 1, 10, 0, 11, 0, 12, 0, 13, 0, 14, 1, 15, 1, 16, 1, 17, 1, 18, 1, 19, 1, 20, 0, 21, 0, 22, 0, 23, 0, 24, 1, 25, 1, 26, 1, 27, 1, 28, 1, 29, 1, 30, 0, 31, 0, 32, 0, 33, 0, 34, 1, 35, 1, 36, 1, 37, 1, 38, 1, 39, 1)
bcode_q4 code_q4 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 0, 3, 0, 4, 1, 5, 1, 6, 1, 7, 1, 8, 0, 9, 0, 10, 1, 11, 1, 12, 0, 13, 0, 14, 1, 15, 1, 16, 1, 17, 1, 18, 0, 19, 0, 20, 1, 21, 1, 22, 0, 23, 0, 24, 1, 25, 1, 26, 1, 27, 1, 28, 0, 29, 0, 30, 1, 31, 1, 32, 0, 33, 0, 34, 1, 35, 1, 36, 1, 37, 1, 38, 0, 39, 0)

.control
set wr_singlescale
set wr_vecnames
option klu rshunt=1e12
dc vstep 0 9 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
set appendwrite
unset wr_vecnames
dc vstep 10 19 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
dc vstep 20 29 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
dc vstep 30 39 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
let segments = 5
print segments
.endc
.end
