* twotone bench of the VM: IIP3, gain, image rejection and LO current at full code
* written by herds benches for 5 segments and 2.4e+09 Hz; rebuild instead of editing

.param vcm=0.15 half=0.0447213595

xdut rf_p rf_n lo_0 lo_90 lo_180 lo_270 en code_i0 code_i1 code_i2 code_i3 code_i4 code_q0 code_q1 code_q2 code_q3 code_q4 vg_ip vg_qp vg_in vg_qn vdd_lo vdd vss vm
vvdd vdd 0 {vdd}
vvdd_lo vdd_lo 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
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
vlo_0 lo_0 0 pwl(0.0 {0 * vdd} 2e-11 {1 * vdd} 2.0833333333333334e-10 {1 * vdd} 2.2833333333333335e-10 {0 * vdd} 4.166666666666667e-10 {0 * vdd} 4.3666666666666666e-10 {1 * vdd} 6.25e-10 {1 * vdd} 6.45e-10 {0 * vdd} 8.333333333333334e-10 {0 * vdd} 8.533333333333334e-10 {1 * vdd} 1.0416666666666667e-09 {1 * vdd} 1.0616666666666666e-09 {0 * vdd} 1.25e-09 {0 * vdd} 1.27e-09 {1 * vdd} 1.4583333333333334e-09 {1 * vdd} 1.4783333333333333e-09 {0 * vdd} 1.6666666666666667e-09 {0 * vdd} 1.6866666666666666e-09 {1 * vdd} 1.8750000000000002e-09 {1 * vdd} 1.895e-09 {0 * vdd} 2.0833333333333334e-09 {0 * vdd} 2.1033333333333333e-09 {1 * vdd} 2.2916666666666665e-09 {1 * vdd} 2.3116666666666664e-09 {0 * vdd} 2.5e-09 {0 * vdd} 2.52e-09 {1 * vdd} 2.7083333333333336e-09 {1 * vdd} 2.7283333333333335e-09 {0 * vdd} 2.9166666666666667e-09 {0 * vdd} 2.9366666666666667e-09 {1 * vdd} 3.125e-09 {1 * vdd} 3.1449999999999998e-09 {0 * vdd} 3.3333333333333334e-09 {0 * vdd} 3.3533333333333333e-09 {1 * vdd} 3.541666666666667e-09 {1 * vdd} 3.561666666666667e-09 {0 * vdd} 3.7500000000000005e-09 {0 * vdd} 3.770000000000001e-09 {1 * vdd} 3.958333333333333e-09 {1 * vdd} 3.9783333333333336e-09 {0 * vdd} 4.166666666666667e-09 {0 * vdd} 4.186666666666667e-09 {1 * vdd} 4.375e-09 {1 * vdd} 4.395000000000001e-09 {0 * vdd} 4.583333333333333e-09 {0 * vdd} 4.603333333333333e-09 {1 * vdd} 4.7916666666666666e-09 {1 * vdd} 4.811666666666667e-09 {0 * vdd} 5e-09 {0 * vdd} 5.0200000000000004e-09 {1 * vdd} 5.208333333333334e-09 {1 * vdd} 5.228333333333334e-09 {0 * vdd} 5.416666666666667e-09 {0 * vdd} 5.4366666666666675e-09 {1 * vdd} 5.625e-09 {1 * vdd} 5.645e-09 {0 * vdd} 5.8333333333333335e-09 {0 * vdd} 5.853333333333334e-09 {1 * vdd} 6.041666666666667e-09 {1 * vdd} 6.061666666666667e-09 {0 * vdd} 6.25e-09 {0 * vdd} 6.27e-09 {1 * vdd} 6.458333333333333e-09 {1 * vdd} 6.478333333333334e-09 {0 * vdd} 6.666666666666667e-09 {0 * vdd} 6.686666666666667e-09 {1 * vdd} 6.875e-09 {1 * vdd} 6.895000000000001e-09 {0 * vdd} 7.083333333333334e-09 {0 * vdd} 7.103333333333334e-09 {1 * vdd} 7.291666666666667e-09 {1 * vdd} 7.311666666666667e-09 {0 * vdd} 7.500000000000001e-09 {0 * vdd} 7.52e-09 {1 * vdd} 7.708333333333333e-09 {1 * vdd} 7.728333333333332e-09 {0 * vdd})
vlo_90 lo_90 0 pwl(0.0 {0 * vdd} 1.0416666666666667e-10 {0 * vdd} 1.2416666666666668e-10 {1 * vdd} 3.125e-10 {1 * vdd} 3.325e-10 {0 * vdd} 5.208333333333333e-10 {0 * vdd} 5.408333333333334e-10 {1 * vdd} 7.291666666666667e-10 {1 * vdd} 7.491666666666667e-10 {0 * vdd} 9.375000000000001e-10 {0 * vdd} 9.575e-10 {1 * vdd} 1.1458333333333333e-09 {1 * vdd} 1.1658333333333332e-09 {0 * vdd} 1.3541666666666668e-09 {0 * vdd} 1.3741666666666667e-09 {1 * vdd} 1.5625e-09 {1 * vdd} 1.5824999999999999e-09 {0 * vdd} 1.7708333333333335e-09 {0 * vdd} 1.7908333333333334e-09 {1 * vdd} 1.9791666666666666e-09 {1 * vdd} 1.9991666666666665e-09 {0 * vdd} 2.1875e-09 {0 * vdd} 2.2075e-09 {1 * vdd} 2.3958333333333333e-09 {1 * vdd} 2.4158333333333332e-09 {0 * vdd} 2.604166666666667e-09 {0 * vdd} 2.6241666666666668e-09 {1 * vdd} 2.8125e-09 {1 * vdd} 2.8325e-09 {0 * vdd} 3.0208333333333335e-09 {0 * vdd} 3.0408333333333334e-09 {1 * vdd} 3.2291666666666666e-09 {1 * vdd} 3.2491666666666666e-09 {0 * vdd} 3.4375e-09 {0 * vdd} 3.4575e-09 {1 * vdd} 3.6458333333333333e-09 {1 * vdd} 3.6658333333333332e-09 {0 * vdd} 3.8541666666666664e-09 {0 * vdd} 3.874166666666667e-09 {1 * vdd} 4.0625e-09 {1 * vdd} 4.0825e-09 {0 * vdd} 4.2708333333333335e-09 {0 * vdd} 4.290833333333334e-09 {1 * vdd} 4.479166666666667e-09 {1 * vdd} 4.4991666666666674e-09 {0 * vdd} 4.6875e-09 {0 * vdd} 4.7075e-09 {1 * vdd} 4.895833333333333e-09 {1 * vdd} 4.915833333333334e-09 {0 * vdd} 5.104166666666667e-09 {0 * vdd} 5.124166666666667e-09 {1 * vdd} 5.3125000000000004e-09 {1 * vdd} 5.332500000000001e-09 {0 * vdd} 5.520833333333333e-09 {0 * vdd} 5.5408333333333335e-09 {1 * vdd} 5.729166666666667e-09 {1 * vdd} 5.749166666666667e-09 {0 * vdd} 5.9375e-09 {0 * vdd} 5.9575000000000006e-09 {1 * vdd} 6.145833333333334e-09 {1 * vdd} 6.165833333333334e-09 {0 * vdd} 6.3541666666666665e-09 {0 * vdd} 6.374166666666667e-09 {1 * vdd} 6.5625e-09 {1 * vdd} 6.5825e-09 {0 * vdd} 6.7708333333333336e-09 {0 * vdd} 6.790833333333334e-09 {1 * vdd} 6.979166666666667e-09 {1 * vdd} 6.9991666666666675e-09 {0 * vdd} 7.1875e-09 {0 * vdd} 7.2075e-09 {1 * vdd} 7.395833333333333e-09 {1 * vdd} 7.415833333333334e-09 {0 * vdd} 7.604166666666666e-09 {0 * vdd} 7.624166666666666e-09 {1 * vdd} 7.8125e-09 {1 * vdd} 7.832499999999999e-09 {0 * vdd})
vlo_180 lo_180 0 pwl(0.0 {0 * vdd} 2.0833333333333334e-10 {0 * vdd} 2.2833333333333335e-10 {1 * vdd} 4.166666666666667e-10 {1 * vdd} 4.3666666666666666e-10 {0 * vdd} 6.25e-10 {0 * vdd} 6.45e-10 {1 * vdd} 8.333333333333334e-10 {1 * vdd} 8.533333333333334e-10 {0 * vdd} 1.0416666666666667e-09 {0 * vdd} 1.0616666666666666e-09 {1 * vdd} 1.25e-09 {1 * vdd} 1.27e-09 {0 * vdd} 1.4583333333333334e-09 {0 * vdd} 1.4783333333333333e-09 {1 * vdd} 1.6666666666666667e-09 {1 * vdd} 1.6866666666666666e-09 {0 * vdd} 1.8750000000000002e-09 {0 * vdd} 1.895e-09 {1 * vdd} 2.0833333333333334e-09 {1 * vdd} 2.1033333333333333e-09 {0 * vdd} 2.2916666666666665e-09 {0 * vdd} 2.3116666666666664e-09 {1 * vdd} 2.5e-09 {1 * vdd} 2.52e-09 {0 * vdd} 2.7083333333333336e-09 {0 * vdd} 2.7283333333333335e-09 {1 * vdd} 2.9166666666666667e-09 {1 * vdd} 2.9366666666666667e-09 {0 * vdd} 3.125e-09 {0 * vdd} 3.1449999999999998e-09 {1 * vdd} 3.3333333333333334e-09 {1 * vdd} 3.3533333333333333e-09 {0 * vdd} 3.541666666666667e-09 {0 * vdd} 3.561666666666667e-09 {1 * vdd} 3.7500000000000005e-09 {1 * vdd} 3.770000000000001e-09 {0 * vdd} 3.958333333333333e-09 {0 * vdd} 3.9783333333333336e-09 {1 * vdd} 4.166666666666667e-09 {1 * vdd} 4.186666666666667e-09 {0 * vdd} 4.375e-09 {0 * vdd} 4.395000000000001e-09 {1 * vdd} 4.583333333333333e-09 {1 * vdd} 4.603333333333333e-09 {0 * vdd} 4.7916666666666666e-09 {0 * vdd} 4.811666666666667e-09 {1 * vdd} 5e-09 {1 * vdd} 5.0200000000000004e-09 {0 * vdd} 5.208333333333334e-09 {0 * vdd} 5.228333333333334e-09 {1 * vdd} 5.416666666666667e-09 {1 * vdd} 5.4366666666666675e-09 {0 * vdd} 5.625e-09 {0 * vdd} 5.645e-09 {1 * vdd} 5.8333333333333335e-09 {1 * vdd} 5.853333333333334e-09 {0 * vdd} 6.041666666666667e-09 {0 * vdd} 6.061666666666667e-09 {1 * vdd} 6.25e-09 {1 * vdd} 6.27e-09 {0 * vdd} 6.458333333333333e-09 {0 * vdd} 6.478333333333334e-09 {1 * vdd} 6.666666666666667e-09 {1 * vdd} 6.686666666666667e-09 {0 * vdd} 6.875e-09 {0 * vdd} 6.895000000000001e-09 {1 * vdd} 7.083333333333334e-09 {1 * vdd} 7.103333333333334e-09 {0 * vdd} 7.291666666666667e-09 {0 * vdd} 7.311666666666667e-09 {1 * vdd} 7.500000000000001e-09 {1 * vdd} 7.52e-09 {0 * vdd} 7.708333333333333e-09 {0 * vdd} 7.728333333333332e-09 {1 * vdd})
vlo_270 lo_270 0 pwl(0.0 {0 * vdd} 3.125e-10 {0 * vdd} 3.325e-10 {1 * vdd} 5.208333333333333e-10 {1 * vdd} 5.408333333333334e-10 {0 * vdd} 7.291666666666667e-10 {0 * vdd} 7.491666666666667e-10 {1 * vdd} 9.375000000000001e-10 {1 * vdd} 9.575e-10 {0 * vdd} 1.1458333333333333e-09 {0 * vdd} 1.1658333333333332e-09 {1 * vdd} 1.3541666666666668e-09 {1 * vdd} 1.3741666666666667e-09 {0 * vdd} 1.5625e-09 {0 * vdd} 1.5824999999999999e-09 {1 * vdd} 1.7708333333333335e-09 {1 * vdd} 1.7908333333333334e-09 {0 * vdd} 1.9791666666666666e-09 {0 * vdd} 1.9991666666666665e-09 {1 * vdd} 2.1875e-09 {1 * vdd} 2.2075e-09 {0 * vdd} 2.3958333333333333e-09 {0 * vdd} 2.4158333333333332e-09 {1 * vdd} 2.604166666666667e-09 {1 * vdd} 2.6241666666666668e-09 {0 * vdd} 2.8125e-09 {0 * vdd} 2.8325e-09 {1 * vdd} 3.0208333333333335e-09 {1 * vdd} 3.0408333333333334e-09 {0 * vdd} 3.2291666666666666e-09 {0 * vdd} 3.2491666666666666e-09 {1 * vdd} 3.4375e-09 {1 * vdd} 3.4575e-09 {0 * vdd} 3.6458333333333333e-09 {0 * vdd} 3.6658333333333332e-09 {1 * vdd} 3.8541666666666664e-09 {1 * vdd} 3.874166666666667e-09 {0 * vdd} 4.0625e-09 {0 * vdd} 4.0825e-09 {1 * vdd} 4.2708333333333335e-09 {1 * vdd} 4.290833333333334e-09 {0 * vdd} 4.479166666666667e-09 {0 * vdd} 4.4991666666666674e-09 {1 * vdd} 4.6875e-09 {1 * vdd} 4.7075e-09 {0 * vdd} 4.895833333333333e-09 {0 * vdd} 4.915833333333334e-09 {1 * vdd} 5.104166666666667e-09 {1 * vdd} 5.124166666666667e-09 {0 * vdd} 5.3125000000000004e-09 {0 * vdd} 5.332500000000001e-09 {1 * vdd} 5.520833333333333e-09 {1 * vdd} 5.5408333333333335e-09 {0 * vdd} 5.729166666666667e-09 {0 * vdd} 5.749166666666667e-09 {1 * vdd} 5.9375e-09 {1 * vdd} 5.9575000000000006e-09 {0 * vdd} 6.145833333333334e-09 {0 * vdd} 6.165833333333334e-09 {1 * vdd} 6.3541666666666665e-09 {1 * vdd} 6.374166666666667e-09 {0 * vdd} 6.5625e-09 {0 * vdd} 6.5825e-09 {1 * vdd} 6.7708333333333336e-09 {1 * vdd} 6.790833333333334e-09 {0 * vdd} 6.979166666666667e-09 {0 * vdd} 6.9991666666666675e-09 {1 * vdd} 7.1875e-09 {1 * vdd} 7.2075e-09 {0 * vdd} 7.395833333333333e-09 {0 * vdd} 7.415833333333334e-09 {1 * vdd} 7.604166666666666e-09 {1 * vdd} 7.624166666666666e-09 {0 * vdd} 7.8125e-09 {0 * vdd} 7.832499999999999e-09 {1 * vdd})
vtone1p tone_p 0 sin({vcm} {half} 2.7e+09)
vtone2p emf_p tone_p sin(0 {half} 2.85e+09)
vtone1n tone_n 0 sin({vcm} {-half} 2.7e+09)
vtone2n emf_n tone_n sin(0 {-half} 2.85e+09)
rsource_p emf_p rf_p 50
rsource_n emf_n rf_n 50
vvg_ip vg_ip 0 {vcm}
vvg_qp vg_qp 0 {vcm}
vvg_in vg_in 0 {vcm}
vvg_qn vg_qn 0 {vcm}

.control
set wr_singlescale
set wr_vecnames
option klu rshunt=1e12
tran 1.62760417e-12 7.91666667e-09 0 6.51041667e-12
linearize i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn) i(vvdd_lo) v(xdut.ph_0) v(xdut.ph_1) v(xdut.ph_2) v(xdut.ph_3) v(vdd_lo)
wrdata wave.txt i(vvg_ip) i(vvg_qp) i(vvg_in) i(vvg_qn) i(vvdd_lo) v(xdut.ph_0) v(xdut.ph_1) v(xdut.ph_2) v(xdut.ph_3) v(vdd_lo)
let lo_hz = 2.4e+09
print lo_hz
let tone_dbm = -20
print tone_dbm
let source_ohm = 100
print source_ohm
let delta_divider = 16
print delta_divider
.endc
.end
