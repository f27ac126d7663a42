* weights bench of the VM: static currents into the virtual grounds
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
brf_p rf_p 0 v = {vcm} + {swing} * pwl(v(step), 0, 0.5, 1, 0.5, 2, 0.5, 3, 0.5, 4, 0.5, 5, 0.5, 6, 0.5, 7, 0.5, 8, 0.5, 9, 0.5, 10, 0.5, 11, 0.5, 12, 0.5, 13, 0.5, 14, 0.5, 15, 0.5, 16, 0.5, 17, 0.5, 18, 0.5, 19, 0.5, 20, 0.5, 21, 0.5, 22, 0.5, 23, 0.5, 24, 0.5, 25, 0.5, 26, 0.5, 27, 0.5, 28, 0.5, 29, 0.5, 30, 0.5, 31, 0.5, 32, 0.5, 33, 0.5, 34, 0.5, 35, 0.5, 36, 0.5, 37, 0.5, 38, 0.5, 39, 0.5, 40, 0.5, 41, 0.5, 42, 0.5, 43, 0.5, 44, 0.5, 45, 0.5, 46, 0.5, 47, 0.5, 48, 0.5, 49, 0.5, 50, 0.5, 51, 0.5, 52, 0.5, 53, 0.5, 54, 0.5, 55, 0.5, 56, 0.5, 57, 0.5, 58, 0.5, 59, 0.5, 60, 0.5, 61, 0.5, 62, 0.5, 63, 0.5, 64, 0.5, 65, 0.5, 66, 0.5, 67, 0.5, 68, 0.5, 69, 0.5, 70, 0.5, 71, 0.5, 72, 0.5, 73, 0.5, 74, 0.5, 75, 0.5, 76, 0.5, 77, 0.5, 78, 0.5, 79, 0.5, 80, 0.5, 81, 0.5, 82, 0.5, 83, 0.5, 84, 0.5, 85, 0.5, 86, 0.5, 87, 0.5, 88, 0.5, 89, 0.5, 90, 0.5, 91, 0.5, 92, 0.5, 93, 0.5, 94, 0.5, 95, 0.5, 96, 0.5, 97, 0.5, 98, 0.5, 99, 0.5, 100, 0.5, 101, 0.5, 102, 0.5, 103, 0.5, 104, 0.5, 105, 0.5, 106, 0.5, 107, 0.5, 108, 0.5, 109, 0.5, 110, 0.5, 111, 0.5, 112, 0.5, 113, 0.5, 114, 0.5, 115, 0.5, 116, 0.5, 117, 0.5, 118, 0.5, 119, 0.5, 120, 0.5, 121, 0.5, 122, 0.5, 123, 0.5, 124, 0.5, 125, 0.5, 126, 0.5, 127, 0.5)
brf_n rf_n 0 v = {vcm} + {swing} * pwl(v(step), 0, -0.5, 1, -0.5, 2, -0.5, 3, -0.5, 4, -0.5, 5, -0.5, 6, -0.5, 7, -0.5, 8, -0.5, 9, -0.5, 10, -0.5, 11, -0.5, 12, -0.5, 13, -0.5, 14, -0.5, 15, -0.5, 16, -0.5, 17, -0.5, 18, -0.5, 19, -0.5, 20, -0.5, 21, -0.5, 22, -0.5, 23, -0.5, 24, -0.5, 25, -0.5, 26, -0.5, 27, -0.5, 28, -0.5, 29, -0.5, 30, -0.5, 31, -0.5, 32, -0.5, 33, -0.5, 34, -0.5, 35, -0.5, 36, -0.5, 37, -0.5, 38, -0.5, 39, -0.5, 40, -0.5, 41, -0.5, 42, -0.5, 43, -0.5, 44, -0.5, 45, -0.5, 46, -0.5, 47, -0.5, 48, -0.5, 49, -0.5, 50, -0.5, 51, -0.5, 52, -0.5, 53, -0.5, 54, -0.5, 55, -0.5, 56, -0.5, 57, -0.5, 58, -0.5, 59, -0.5, 60, -0.5, 61, -0.5, 62, -0.5, 63, -0.5, 64, -0.5, 65, -0.5, 66, -0.5, 67, -0.5, 68, -0.5, 69, -0.5, 70, -0.5, 71, -0.5, 72, -0.5, 73, -0.5, 74, -0.5, 75, -0.5, 76, -0.5, 77, -0.5, 78, -0.5, 79, -0.5, 80, -0.5, 81, -0.5, 82, -0.5, 83, -0.5, 84, -0.5, 85, -0.5, 86, -0.5, 87, -0.5, 88, -0.5, 89, -0.5, 90, -0.5, 91, -0.5, 92, -0.5, 93, -0.5, 94, -0.5, 95, -0.5, 96, -0.5, 97, -0.5, 98, -0.5, 99, -0.5, 100, -0.5, 101, -0.5, 102, -0.5, 103, -0.5, 104, -0.5, 105, -0.5, 106, -0.5, 107, -0.5, 108, -0.5, 109, -0.5, 110, -0.5, 111, -0.5, 112, -0.5, 113, -0.5, 114, -0.5, 115, -0.5, 116, -0.5, 117, -0.5, 118, -0.5, 119, -0.5, 120, -0.5, 121, -0.5, 122, -0.5, 123, -0.5, 124, -0.5, 125, -0.5, 126, -0.5, 127, -0.5)
blo_0 lo_0 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1, 7, 1, 8, 1, 9, 1, 10, 1, 11, 1, 12, 1, 13, 1, 14, 1, 15, 1, 16, 1, 17, 1, 18, 1, 19, 1, 20, 1, 21, 1, 22, 1, 23, 1, 24, 1, 25, 1, 26, 1, 27, 1, 28, 1, 29, 1, 30, 1, 31, 1, 32, 1, 33, 1, 34, 1, 35, 1, 36, 1, 37, 1, 38, 1, 39, 1, 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0, 48, 0, 49, 0, 50, 0, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0, 56, 0, 57, 0, 58, 0, 59, 0, 60, 0, 61, 0, 62, 0, 63, 0, 64, 0, 65, 0, 66, 0, 67, 0, 68, 0, 69, 0, 70, 0, 71, 0, 72, 0, 73, 0, 74, 0, 75, 0, 76, 0, 77, 0, 78, 0, 79, 0, 80, 1, 81, 1, 82, 1, 83, 1, 84, 1, 85, 1, 86, 1, 87, 1, 88, 1, 89, 1, 90, 1, 91, 1, 92, 1, 93, 1, 94, 1, 95, 1, 96, 1, 97, 1, 98, 1, 99, 1, 100, 1, 101, 1, 102, 1, 103, 1, 104, 0, 105, 0, 106, 0, 107, 0, 108, 0, 109, 0, 110, 0, 111, 0, 112, 0, 113, 0, 114, 0, 115, 0, 116, 0, 117, 0, 118, 0, 119, 0, 120, 0, 121, 0, 122, 0, 123, 0, 124, 0, 125, 0, 126, 0, 127, 0)
blo_90 lo_90 0 v = {vdd} * pwl(v(step), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, 0, 20, 1, 21, 1, 22, 1, 23, 1, 24, 1, 25, 1, 26, 1, 27, 1, 28, 1, 29, 1, 30, 1, 31, 1, 32, 1, 33, 1, 34, 1, 35, 1, 36, 1, 37, 1, 38, 1, 39, 1, 40, 1, 41, 1, 42, 1, 43, 1, 44, 1, 45, 1, 46, 1, 47, 1, 48, 1, 49, 1, 50, 1, 51, 1, 52, 1, 53, 1, 54, 1, 55, 1, 56, 1, 57, 1, 58, 1, 59, 1, 60, 0, 61, 0, 62, 0, 63, 0, 64, 0, 65, 0, 66, 0, 67, 0, 68, 0, 69, 0, 70, 0, 71, 0, 72, 0, 73, 0, 74, 0, 75, 0, 76, 0, 77, 0, 78, 0, 79, 0, 80, 0, 81, 0, 82, 0, 83, 0, 84, 0, 85, 0, 86, 0, 87, 0, 88, 0, 89, 0, 90, 0, 91, 0, 92, 1, 93, 1, 94, 1, 95, 1, 96, 1, 97, 1, 98, 1, 99, 1, 100, 1, 101, 1, 102, 1, 103, 1, 104, 1, 105, 1, 106, 1, 107, 1, 108, 1, 109, 1, 110, 1, 111, 1, 112, 1, 113, 1, 114, 1, 115, 1, 116, 0, 117, 0, 118, 0, 119, 0, 120, 0, 121, 0, 122, 0, 123, 0, 124, 0, 125, 0, 126, 0, 127, 0)
blo_180 lo_180 0 v = {vdd} * pwl(v(step), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0, 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0, 40, 1, 41, 1, 42, 1, 43, 1, 44, 1, 45, 1, 46, 1, 47, 1, 48, 1, 49, 1, 50, 1, 51, 1, 52, 1, 53, 1, 54, 1, 55, 1, 56, 1, 57, 1, 58, 1, 59, 1, 60, 1, 61, 1, 62, 1, 63, 1, 64, 1, 65, 1, 66, 1, 67, 1, 68, 1, 69, 1, 70, 1, 71, 1, 72, 1, 73, 1, 74, 1, 75, 1, 76, 1, 77, 1, 78, 1, 79, 1, 80, 0, 81, 0, 82, 0, 83, 0, 84, 0, 85, 0, 86, 0, 87, 0, 88, 0, 89, 0, 90, 0, 91, 0, 92, 0, 93, 0, 94, 0, 95, 0, 96, 0, 97, 0, 98, 0, 99, 0, 100, 0, 101, 0, 102, 0, 103, 0, 104, 1, 105, 1, 106, 1, 107, 1, 108, 1, 109, 1, 110, 1, 111, 1, 112, 1, 113, 1, 114, 1, 115, 1, 116, 1, 117, 1, 118, 1, 119, 1, 120, 1, 121, 1, 122, 1, 123, 1, 124, 1, 125, 1, 126, 1, 127, 1)
blo_270 lo_270 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1, 7, 1, 8, 1, 9, 1, 10, 1, 11, 1, 12, 1, 13, 1, 14, 1, 15, 1, 16, 1, 17, 1, 18, 1, 19, 1, 20, 0, 21, 0, 22, 0, 23, 0, 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0, 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0, 48, 0, 49, 0, 50, 0, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0, 56, 0, 57, 0, 58, 0, 59, 0, 60, 1, 61, 1, 62, 1, 63, 1, 64, 1, 65, 1, 66, 1, 67, 1, 68, 1, 69, 1, 70, 1, 71, 1, 72, 1, 73, 1, 74, 1, 75, 1, 76, 1, 77, 1, 78, 1, 79, 1, 80, 1, 81, 1, 82, 1, 83, 1, 84, 1, 85, 1, 86, 1, 87, 1, 88, 1, 89, 1, 90, 1, 91, 1, 92, 0, 93, 0, 94, 0, 95, 0, 96, 0, 97, 0, 98, 0, 99, 0, 100, 0, 101, 0, 102, 0, 103, 0, 104, 0, 105, 0, 106, 0, 107, 0, 108, 0, 109, 0, 110, 0, 111, 0, 112, 0, 113, 0, 114, 0, 115, 0, 116, 1, 117, 1, 118, 1, 119, 1, 120, 1, 121, 1, 122, 1, 123, 1, 124, 1, 125, 1, 126, 1, 127, 1)
bcode_i0 code_i0 0 v = {vdd} * pwl(v(step), 0, 1, 1, 0, 2, 0, 3, 1, 4, 1, 5, 1, 6, 0, 7, 0, 8, 1, 9, 1, 10, 0, 11, 0, 12, 1, 13, 1, 14, 0, 15, 0, 16, 1, 17, 1, 18, 0, 19, 0, 20, 1, 21, 0, 22, 0, 23, 1, 24, 1, 25, 1, 26, 0, 27, 0, 28, 1, 29, 1, 30, 0, 31, 0, 32, 1, 33, 1, 34, 0, 35, 0, 36, 1, 37, 1, 38, 0, 39, 0, 40, 1, 41, 0, 42, 0, 43, 1, 44, 1, 45, 1, 46, 0, 47, 0, 48, 1, 49, 1, 50, 0, 51, 0, 52, 1, 53, 1, 54, 0, 55, 0, 56, 1, 57, 1, 58, 0, 59, 0, 60, 1, 61, 0, 62, 0, 63, 1, 64, 1, 65, 1, 66, 0, 67, 0, 68, 1, 69, 1, 70, 0, 71, 0, 72, 1, 73, 1, 74, 0, 75, 0, 76, 1, 77, 1, 78, 0, 79, 0, 80, 1, 81, 0, 82, 0, 83, 1, 84, 1, 85, 0, 86, 1, 87, 0, 88, 0, 89, 0, 90, 1, 91, 1, 92, 1, 93, 0, 94, 0, 95, 1, 96, 1, 97, 0, 98, 1, 99, 0, 100, 0, 101, 0, 102, 1, 103, 1, 104, 1, 105, 0, 106, 0, 107, 1, 108, 1, 109, 0, 110, 1, 111, 0, 112, 0, 113, 0, 114, 1, 115, 1, 116, 1, 117, 0, 118, 0, 119, 1, 120, 1, 121, 0, 122, 1, 123, 0, 124, 0, 125, 0, 126, 1, 127, 1)
bcode_q0 code_q0 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 0, 3, 0, 4, 0, 5, 1, 6, 1, 7, 0, 8, 0, 9, 1, 10, 1, 11, 0, 12, 0, 13, 1, 14, 1, 15, 0, 16, 0, 17, 1, 18, 1, 19, 0, 20, 1, 21, 1, 22, 0, 23, 0, 24, 0, 25, 1, 26, 1, 27, 0, 28, 0, 29, 1, 30, 1, 31, 0, 32, 0, 33, 1, 34, 1, 35, 0, 36, 0, 37, 1, 38, 1, 39, 0, 40, 1, 41, 1, 42, 0, 43, 0, 44, 0, 45, 1, 46, 1, 47, 0, 48, 0, 49, 1, 50, 1, 51, 0, 52, 0, 53, 1, 54, 1, 55, 0, 56, 0, 57, 1, 58, 1, 59, 0, 60, 1, 61, 1, 62, 0, 63, 0, 64, 0, 65, 1, 66, 1, 67, 0, 68, 0, 69, 1, 70, 1, 71, 0, 72, 0, 73, 1, 74, 1, 75, 0, 76, 0, 77, 1, 78, 1, 79, 0, 80, 1, 81, 1, 82, 0, 83, 0, 84, 0, 85, 0, 86, 1, 87, 1, 88, 1, 89, 0, 90, 1, 91, 0, 92, 1, 93, 1, 94, 0, 95, 0, 96, 0, 97, 0, 98, 1, 99, 1, 100, 1, 101, 0, 102, 1, 103, 0, 104, 1, 105, 1, 106, 0, 107, 0, 108, 0, 109, 0, 110, 1, 111, 1, 112, 1, 113, 0, 114, 1, 115, 0, 116, 1, 117, 1, 118, 0, 119, 0, 120, 0, 121, 0, 122, 1, 123, 1, 124, 1, 125, 0, 126, 1, 127, 0)
bcode_i1 code_i1 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 0, 3, 0, 4, 1, 5, 0, 6, 0, 7, 1, 8, 1, 9, 1, 10, 0, 11, 0, 12, 1, 13, 1, 14, 0, 15, 0, 16, 1, 17, 1, 18, 0, 19, 0, 20, 1, 21, 1, 22, 0, 23, 0, 24, 1, 25, 0, 26, 0, 27, 1, 28, 1, 29, 1, 30, 0, 31, 0, 32, 1, 33, 1, 34, 0, 35, 0, 36, 1, 37, 1, 38, 0, 39, 0, 40, 1, 41, 1, 42, 0, 43, 0, 44, 1, 45, 0, 46, 0, 47, 1, 48, 1, 49, 1, 50, 0, 51, 0, 52, 1, 53, 1, 54, 0, 55, 0, 56, 1, 57, 1, 58, 0, 59, 0, 60, 1, 61, 1, 62, 0, 63, 0, 64, 1, 65, 0, 66, 0, 67, 1, 68, 1, 69, 1, 70, 0, 71, 0, 72, 1, 73, 1, 74, 0, 75, 0, 76, 1, 77, 1, 78, 0, 79, 0, 80, 1, 81, 0, 82, 0, 83, 1, 84, 1, 85, 0, 86, 1, 87, 0, 88, 0, 89, 0, 90, 1, 91, 1, 92, 1, 93, 0, 94, 0, 95, 1, 96, 1, 97, 0, 98, 1, 99, 0, 100, 0, 101, 0, 102, 1, 103, 1, 104, 1, 105, 0, 106, 0, 107, 1, 108, 1, 109, 0, 110, 1, 111, 0, 112, 0, 113, 0, 114, 1, 115, 1, 116, 1, 117, 0, 118, 0, 119, 1, 120, 1, 121, 0, 122, 1, 123, 0, 124, 0, 125, 0, 126, 1, 127, 1)
bcode_q1 code_q1 0 v = {vdd} * pwl(v(step), 0, 0, 1, 1, 2, 1, 3, 0, 4, 1, 5, 1, 6, 0, 7, 0, 8, 0, 9, 1, 10, 1, 11, 0, 12, 0, 13, 1, 14, 1, 15, 0, 16, 0, 17, 1, 18, 1, 19, 0, 20, 0, 21, 1, 22, 1, 23, 0, 24, 1, 25, 1, 26, 0, 27, 0, 28, 0, 29, 1, 30, 1, 31, 0, 32, 0, 33, 1, 34, 1, 35, 0, 36, 0, 37, 1, 38, 1, 39, 0, 40, 0, 41, 1, 42, 1, 43, 0, 44, 1, 45, 1, 46, 0, 47, 0, 48, 0, 49, 1, 50, 1, 51, 0, 52, 0, 53, 1, 54, 1, 55, 0, 56, 0, 57, 1, 58, 1, 59, 0, 60, 0, 61, 1, 62, 1, 63, 0, 64, 1, 65, 1, 66, 0, 67, 0, 68, 0, 69, 1, 70, 1, 71, 0, 72, 0, 73, 1, 74, 1, 75, 0, 76, 0, 77, 1, 78, 1, 79, 0, 80, 1, 81, 1, 82, 0, 83, 0, 84, 0, 85, 0, 86, 1, 87, 1, 88, 1, 89, 0, 90, 1, 91, 0, 92, 1, 93, 1, 94, 0, 95, 0, 96, 0, 97, 0, 98, 1, 99, 1, 100, 1, 101, 0, 102, 1, 103, 0, 104, 1, 105, 1, 106, 0, 107, 0, 108, 0, 109, 0, 110, 1, 111, 1, 112, 1, 113, 0, 114, 1, 115, 0, 116, 1, 117, 1, 118, 0, 119, 0, 120, 0, 121, 0, 122, 1, 123, 1, 124, 1, 125, 0, 126, 1, 127, 0)
bcode_i2 code_i2 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 0, 3, 0, 4, 1, 5, 1, 6, 0, 7, 0, 8, 1, 9, 0, 10, 0, 11, 1, 12, 1, 13, 1, 14, 0, 15, 0, 16, 1, 17, 1, 18, 0, 19, 0, 20, 1, 21, 1, 22, 0, 23, 0, 24, 1, 25, 1, 26, 0, 27, 0, 28, 1, 29, 0, 30, 0, 31, 1, 32, 1, 33, 1, 34, 0, 35, 0, 36, 1, 37, 1, 38, 0, 39, 0, 40, 1, 41, 1, 42, 0, 43, 0, 44, 1, 45, 1, 46, 0, 47, 0, 48, 1, 49, 0, 50, 0, 51, 1, 52, 1, 53, 1, 54, 0, 55, 0, 56, 1, 57, 1, 58, 0, 59, 0, 60, 1, 61, 1, 62, 0, 63, 0, 64, 1, 65, 1, 66, 0, 67, 0, 68, 1, 69, 0, 70, 0, 71, 1, 72, 1, 73, 1, 74, 0, 75, 0, 76, 1, 77, 1, 78, 0, 79, 0, 80, 1, 81, 0, 82, 0, 83, 1, 84, 1, 85, 0, 86, 1, 87, 0, 88, 0, 89, 0, 90, 1, 91, 1, 92, 1, 93, 0, 94, 0, 95, 1, 96, 1, 97, 0, 98, 1, 99, 0, 100, 0, 101, 0, 102, 1, 103, 1, 104, 1, 105, 0, 106, 0, 107, 1, 108, 1, 109, 0, 110, 1, 111, 0, 112, 0, 113, 0, 114, 1, 115, 1, 116, 1, 117, 0, 118, 0, 119, 1, 120, 1, 121, 0, 122, 1, 123, 0, 124, 0, 125, 0, 126, 1, 127, 1)
bcode_q2 code_q2 0 v = {vdd} * pwl(v(step), 0, 0, 1, 1, 2, 1, 3, 0, 4, 0, 5, 1, 6, 1, 7, 0, 8, 1, 9, 1, 10, 0, 11, 0, 12, 0, 13, 1, 14, 1, 15, 0, 16, 0, 17, 1, 18, 1, 19, 0, 20, 0, 21, 1, 22, 1, 23, 0, 24, 0, 25, 1, 26, 1, 27, 0, 28, 1, 29, 1, 30, 0, 31, 0, 32, 0, 33, 1, 34, 1, 35, 0, 36, 0, 37, 1, 38, 1, 39, 0, 40, 0, 41, 1, 42, 1, 43, 0, 44, 0, 45, 1, 46, 1, 47, 0, 48, 1, 49, 1, 50, 0, 51, 0, 52, 0, 53, 1, 54, 1, 55, 0, 56, 0, 57, 1, 58, 1, 59, 0, 60, 0, 61, 1, 62, 1, 63, 0, 64, 0, 65, 1, 66, 1, 67, 0, 68, 1, 69, 1, 70, 0, 71, 0, 72, 0, 73, 1, 74, 1, 75, 0, 76, 0, 77, 1, 78, 1, 79, 0, 80, 1, 81, 1, 82, 0, 83, 0, 84, 0, 85, 0, 86, 1, 87, 1, 88, 1, 89, 0, 90, 1, 91, 0, 92, 1, 93, 1, 94, 0, 95, 0, 96, 0, 97, 0, 98, 1, 99, 1, 100, 1, 101, 0, 102, 1, 103, 0, 104, 1, 105, 1, 106, 0, 107, 0, 108, 0, 109, 0, 110, 1, 111, 1, 112, 1, 113, 0, 114, 1, 115, 0, 116, 1, 117, 1, 118, 0, 119, 0, 120, 0, 121, 0, 122, 1, 123, 1, 124, 1, 125, 0, 126, 1, 127, 0)
bcode_i3 code_i3 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 0, 3, 0, 4, 1, 5, 1, 6, 0, 7, 0, 8, 1, 9, 1, 10, 0, 11, 0, 12, 1, 13, 0, 14, 0, 15, 1, 16, 1, 17, 1, 18, 0, 19, 0, 20, 1, 21, 1, 22, 0, 23, 0, 24, 1, 25, 1, 26, 0, 27, 0, 28, 1, 29, 1, 30, 0, 31, 0, 32, 1, 33, 0, 34, 0, 35, 1, 36, 1, 37, 1, 38, 0, 39, 0, 40, 1, 41, 1, 42, 0, 43, 0, 44, 1, 45, 1, 46, 0, 47, 0, 48, 1, 49, 1, 50, 0, 51, 0, 52, 1, 53, 0, 54, 0, 55, 1, 56, 1, 57, 1, 58, 0, 59, 0, 60, 1, 61, 1, 62, 0, 63, 0, 64, 1, 65, 1, 66, 0, 67, 0, 68, 1, 69, 1, 70, 0, 71, 0, 72, 1, 73, 0, 74, 0, 75, 1, 76, 1, 77, 1, 78, 0, 79, 0, 80, 1, 81, 0, 82, 0, 83, 1, 84, 1, 85, 0, 86, 1, 87, 0, 88, 0, 89, 0, 90, 1, 91, 1, 92, 1, 93, 0, 94, 0, 95, 1, 96, 1, 97, 0, 98, 1, 99, 0, 100, 0, 101, 0, 102, 1, 103, 1, 104, 1, 105, 0, 106, 0, 107, 1, 108, 1, 109, 0, 110, 1, 111, 0, 112, 0, 113, 0, 114, 1, 115, 1, 116, 1, 117, 0, 118, 0, 119, 1, 120, 1, 121, 0, 122, 1, 123, 0, 124, 0, 125, 0, 126, 1, 127, 1)
bcode_q3 code_q3 0 v = {vdd} * pwl(v(step), 0, 0, 1, 1, 2, 1, 3, 0, 4, 0, 5, 1, 6, 1, 7, 0, 8, 0, 9, 1, 10, 1, 11, 0, 12, 1, 13, 1, 14, 0, 15, 0, 16, 0, 17, 1, 18, 1, 19, 0, 20, 0, 21, 1, 22, 1, 23, 0, 24, 0, 25, 1, 26, 1, 27, 0, 28, 0, 29, 1, 30, 1, 31, 0, 32, 1, 33, 1, 34, 0, 35, 0, 36, 0, 37, 1, 38, 1, 39, 0, 40, 0, 41, 1, 42, 1, 43, 0, 44, 0, 45, 1, 46, 1, 47, 0, 48, 0, 49, 1, 50, 1, 51, 0, 52, 1, 53, 1, 54, 0, 55, 0, 56, 0, 57, 1, 58, 1, 59, 0, 60, 0, 61, 1, 62, 1, 63, 0, 64, 0, 65, 1, 66, 1, 67, 0, 68, 0, 69, 1, 70, 1, 71, 0, 72, 1, 73, 1, 74, 0, 75, 0, 76, 0, 77, 1, 78, 1, 79, 0, 80, 1, 81, 1, 82, 0, 83, 0, 84, 0, 85, 0, 86, 1, 87, 1, 88, 1, 89, 0, 90, 1, 91, 0, 92, 1, 93, 1, 94, 0, 95, 0, 96, 0, 97, 0, 98, 1, 99, 1, 100, 1, 101, 0, 102, 1, 103, 0, 104, 1, 105, 1, 106, 0, 107, 0, 108, 0, 109, 0, 110, 1, 111, 1, 112, 1, 113, 0, 114, 1, 115, 0, 116, 1, 117, 1, 118, 0, 119, 0, 120, 0, 121, 0, 122, 1, 123, 1, 124, 1, 125, 0, 126, 1, 127, 0)
bcode_i4 code_i4 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 0, 3, 0, 4, 1, 5, 1, 6, 0, 7, 0, 8, 1, 9, 1, 10, 0, 11, 0, 12, 1, 13, 1, 14, 0, 15, 0, 16, 1, 17, 0, 18, 0, 19, 1, 20, 1, 21, 1, 22, 0, 23, 0, 24, 1, 25, 1, 26, 0, 27, 0, 28, 1, 29, 1, 30, 0, 31, 0, 32, 1, 33, 1, 34, 0, 35, 0, 36, 1, 37, 0, 38, 0, 39, 1, 40, 1, 41, 1, 42, 0, 43, 0, 44, 1, 45, 1, 46, 0, 47, 0, 48, 1, 49, 1, 50, 0, 51, 0, 52, 1, 53, 1, 54, 0, 55, 0, 56, 1, 57, 0, 58, 0, 59, 1, 60, 1, 61, 1, 62, 0, 63, 0, 64, 1, 65, 1, 66, 0, 67, 0, 68, 1, 69, 1, 70, 0, 71, 0, 72, 1, 73, 1, 74, 0, 75, 0, 76, 1, 77, 0, 78, 0, 79, 1, 80, 1, 81, 0, 82, 0, 83, 1, 84, 0, 85, 1, 86, 0, 87, 1, 88, 0, 89, 0, 90, 1, 91, 1, 92, 1, 93, 0, 94, 0, 95, 1, 96, 0, 97, 1, 98, 0, 99, 1, 100, 0, 101, 0, 102, 1, 103, 1, 104, 1, 105, 0, 106, 0, 107, 1, 108, 0, 109, 1, 110, 0, 111, 1, 112, 0, 113, 0, 114, 1, 115, 1, 116, 1, 117, 0, 118, 0, 119, 1, 120, 0, 121, 1, 122, 0, 123, 1, 124, 0, 125, 0, 126, 1, 127, 1)
bcode_q4 code_q4 0 v = {vdd} * pwl(v(step), 0, 0, 1, 1, 2, 1, 3, 0, 4, 0, 5, 1, 6, 1, 7, 0, 8, 0, 9, 1, 10, 1, 11, 0, 12, 0, 13, 1, 14, 1, 15, 0, 16, 1, 17, 1, 18, 0, 19, 0, 20, 0, 21, 1, 22, 1, 23, 0, 24, 0, 25, 1, 26, 1, 27, 0, 28, 0, 29, 1, 30, 1, 31, 0, 32, 0, 33, 1, 34, 1, 35, 0, 36, 1, 37, 1, 38, 0, 39, 0, 40, 0, 41, 1, 42, 1, 43, 0, 44, 0, 45, 1, 46, 1, 47, 0, 48, 0, 49, 1, 50, 1, 51, 0, 52, 0, 53, 1, 54, 1, 55, 0, 56, 1, 57, 1, 58, 0, 59, 0, 60, 0, 61, 1, 62, 1, 63, 0, 64, 0, 65, 1, 66, 1, 67, 0, 68, 0, 69, 1, 70, 1, 71, 0, 72, 0, 73, 1, 74, 1, 75, 0, 76, 1, 77, 1, 78, 0, 79, 0, 80, 1, 81, 1, 82, 0, 83, 0, 84, 0, 85, 0, 86, 1, 87, 1, 88, 0, 89, 1, 90, 0, 91, 1, 92, 1, 93, 1, 94, 0, 95, 0, 96, 0, 97, 0, 98, 1, 99, 1, 100, 0, 101, 1, 102, 0, 103, 1, 104, 1, 105, 1, 106, 0, 107, 0, 108, 0, 109, 0, 110, 1, 111, 1, 112, 0, 113, 1, 114, 0, 115, 1, 116, 1, 117, 1, 118, 0, 119, 0, 120, 0, 121, 0, 122, 1, 123, 1, 124, 0, 125, 1, 126, 0, 127, 1)

.control
set wr_singlescale
set wr_vecnames
option klu rshunt=1e12
dc vstep 0 19 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
set appendwrite
unset wr_vecnames
dc vstep 20 39 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
dc vstep 40 59 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
dc vstep 60 79 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
dc vstep 80 91 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
dc vstep 92 103 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
dc vstep 104 115 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
dc vstep 116 127 1
wrdata currents.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn)
let segments = 5
print segments
.endc
.end
