v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vm.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -160 0 0 {name=p0 lab=net_rf_p}
C {lab_pin.sym} -120 -140 0 0 {name=p1 lab=net_rf_n}
C {lab_pin.sym} -120 -120 0 0 {name=p2 lab=net_lo_0}
C {lab_pin.sym} -120 -100 0 0 {name=p3 lab=net_lo_90}
C {lab_pin.sym} -120 -80 0 0 {name=p4 lab=net_lo_180}
C {lab_pin.sym} -120 -60 0 0 {name=p5 lab=net_lo_270}
C {lab_pin.sym} -120 -40 0 0 {name=p6 lab=net_en}
C {lab_pin.sym} -120 -20 0 0 {name=p7 lab=net_code_i0}
C {lab_pin.sym} -120 0 0 0 {name=p8 lab=net_code_i1}
C {lab_pin.sym} -120 20 0 0 {name=p9 lab=net_code_i2}
C {lab_pin.sym} -120 40 0 0 {name=p10 lab=net_code_i3}
C {lab_pin.sym} -120 60 0 0 {name=p11 lab=net_code_i4}
C {lab_pin.sym} -120 80 0 0 {name=p12 lab=net_code_q0}
C {lab_pin.sym} -120 100 0 0 {name=p13 lab=net_code_q1}
C {lab_pin.sym} -120 120 0 0 {name=p14 lab=net_code_q2}
C {lab_pin.sym} -120 140 0 0 {name=p15 lab=net_code_q3}
C {lab_pin.sym} -120 160 0 0 {name=p16 lab=net_code_q4}
C {lab_pin.sym} 120 -160 0 1 {name=p17 lab=net_vg_ip}
C {lab_pin.sym} 120 -140 0 1 {name=p18 lab=net_vg_qp}
C {lab_pin.sym} 120 -120 0 1 {name=p19 lab=net_vg_in}
C {lab_pin.sym} 120 -100 0 1 {name=p20 lab=net_vg_qn}
C {lab_pin.sym} -10 -200 0 0 {name=p21 lab=net_vdd_lo}
C {lab_pin.sym} 10 -200 0 1 {name=p22 lab=net_vdd}
C {lab_pin.sym} 0 200 0 0 {name=p23 lab=net_vss}
