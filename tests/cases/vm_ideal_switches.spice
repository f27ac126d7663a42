* an ideal 4-phase mixer behind the VM's ports, for the sideband test of the twotone bench: full code in
* select 0, 45 Ohm a side and ideal switches of 1 Ohm that close on the 25% windows of the LO inputs

.model window_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.subckt vm rf_p rf_n lo_0 lo_90 lo_180 lo_270 en code_i0 code_i1 code_i2 code_i3 code_i4 code_q0 code_q1 code_q2 code_q3 code_q4 vg_ip vg_qp vg_in vg_qn vdd_lo vdd vss
rp rf_p m_p 45
rn rf_n m_n 45
bph0 ph_0 0 v = u(v(lo_0) - 0.6) * u(v(lo_270) - 0.6)
bph1 ph_1 0 v = u(v(lo_90) - 0.6) * u(v(lo_0) - 0.6)
bph2 ph_2 0 v = u(v(lo_180) - 0.6) * u(v(lo_90) - 0.6)
bph3 ph_3 0 v = u(v(lo_270) - 0.6) * u(v(lo_180) - 0.6)
sp0 m_p vg_ip ph_0 0 window_switch
sp1 m_p vg_qp ph_1 0 window_switch
sp2 m_p vg_in ph_2 0 window_switch
sp3 m_p vg_qn ph_3 0 window_switch
sn0 m_n vg_in ph_0 0 window_switch
sn1 m_n vg_qn ph_1 0 window_switch
sn2 m_n vg_ip ph_2 0 window_switch
sn3 m_n vg_qp ph_3 0 window_switch
rload vdd_lo vss 1k
.ends vm
