* written by herds.netlist.spice from specs/vm.toml by herds size vm; rebuild instead of editing

.subckt vm rf_p rf_n lo_0 lo_90 lo_180 lo_270 en code_i0 code_i1 code_i2 code_i3 code_i4 code_q0 code_q1 code_q2 code_q3 code_q4 vg_ip vg_qp vg_in vg_qn vdd_lo vdd vss
xdec0 code_i0 code_q0 sel0_0 sel0_1 sel0_2 sel0_3 vdd vss vm_decoder
xdec1 code_i1 code_q1 sel1_0 sel1_1 sel1_2 sel1_3 vdd vss vm_decoder
xdec2 code_i2 code_q2 sel2_0 sel2_1 sel2_2 sel2_3 vdd vss vm_decoder
xdec3 code_i3 code_q3 sel3_0 sel3_1 sel3_2 sel3_3 vdd vss vm_decoder
xdec4 code_i4 code_q4 sel4_0 sel4_1 sel4_2 sel4_3 vdd vss vm_decoder
xlo0 lo_0 en clock_3 clock_0 ph_0 vdd_lo vss vm_lo_driver
xlo1 lo_90 en clock_0 clock_1 ph_1 vdd_lo vss vm_lo_driver
xlo2 lo_180 en clock_1 clock_2 ph_2 vdd_lo vss vm_lo_driver
xlo3 lo_270 en clock_2 clock_3 ph_3 vdd_lo vss vm_lo_driver
xu0_00 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel0_0 sel0_1 sel0_2 sel0_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu1_00 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel1_0 sel1_1 sel1_2 sel1_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu1_01 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel1_0 sel1_1 sel1_2 sel1_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu2_00 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel2_0 sel2_1 sel2_2 sel2_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu2_01 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel2_0 sel2_1 sel2_2 sel2_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu2_02 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel2_0 sel2_1 sel2_2 sel2_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu2_03 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel2_0 sel2_1 sel2_2 sel2_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu3_00 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel3_0 sel3_1 sel3_2 sel3_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu3_01 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel3_0 sel3_1 sel3_2 sel3_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu3_02 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel3_0 sel3_1 sel3_2 sel3_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu3_03 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel3_0 sel3_1 sel3_2 sel3_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu3_04 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel3_0 sel3_1 sel3_2 sel3_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu3_05 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel3_0 sel3_1 sel3_2 sel3_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu3_06 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel3_0 sel3_1 sel3_2 sel3_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu3_07 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel3_0 sel3_1 sel3_2 sel3_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_00 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_01 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_02 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_03 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_04 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_05 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_06 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_07 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_08 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_09 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_10 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_11 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_12 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_13 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_14 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
xu4_15 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_ip vg_qp vg_in vg_qn vss vm_unit
.ends vm

.subckt vm_decoder i q sel_0 sel_1 sel_2 sel_3 vdd vss
xni i_b i vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnq q_b q vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xns0a sel_0 i_b vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xns0b sel_0 q_b vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xns1a sel_1 i vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xns1b sel_1 q_b vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xns2a sel_2 i vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xns2b sel_2 q vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xns3a sel_3 i_b vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xns3b sel_3 q vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xpi i_b i vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpq q_b q vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xps0a s0_mid i_b vdd vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
xps0b sel_0 q_b s0_mid vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
xps1a s1_mid i vdd vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
xps1b sel_1 q_b s1_mid vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
xps2a s2_mid i vdd vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
xps2b sel_2 q s2_mid vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
xps3a s3_mid i_b vdd vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
xps3b sel_3 q s3_mid vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
.ends vm_decoder

.subckt vm_lo_driver lo en clock_prev clock ph vdd_lo vss
xnclock0 clock lo_b vss vss sg13_lv_nmos w=2.55u l=130n ng=1 m=1
xngatea lo_b lo gate_mid vss sg13_lv_nmos w=2.6u l=130n ng=1 m=1
xngateb gate_mid en vss vss sg13_lv_nmos w=2.6u l=130n ng=1 m=1
xnpulsea pulse clock pulse_mid vss sg13_lv_nmos w=5.56u l=130n ng=2 m=1
xnpulseb pulse_mid clock_prev vss vss sg13_lv_nmos w=5.56u l=130n ng=2 m=1
xnstage0 stage_0 pulse vss vss sg13_lv_nmos w=4.48u l=130n ng=1 m=1
xnstage1 stage_1 stage_0 vss vss sg13_lv_nmos w=9.33u l=130n ng=2 m=1
xnstage2 ph stage_1 vss vss sg13_lv_nmos w=32u l=130n ng=7 m=1
xpclock0 clock lo_b vdd_lo vdd_lo sg13_lv_pmos w=6.12u l=130n ng=2 m=1
xpgatea lo_b lo vdd_lo vdd_lo sg13_lv_pmos w=3.9u l=130n ng=1 m=1
xpgateb lo_b en vdd_lo vdd_lo sg13_lv_pmos w=3.9u l=130n ng=1 m=1
xppulsea pulse clock vdd_lo vdd_lo sg13_lv_pmos w=5.28u l=130n ng=2 m=1
xppulseb pulse clock_prev vdd_lo vdd_lo sg13_lv_pmos w=5.28u l=130n ng=2 m=1
xpstage0 stage_0 pulse vdd_lo vdd_lo sg13_lv_pmos w=8.96u l=130n ng=2 m=1
xpstage1 stage_1 stage_0 vdd_lo vdd_lo sg13_lv_pmos w=24.27u l=130n ng=5 m=1
xpstage2 ph stage_1 vdd_lo vdd_lo sg13_lv_pmos w=52u l=130n ng=11 m=1
.ends vm_lo_driver

.subckt vm_rotator bb_0 bb_1 bb_2 bb_3 sel_0 sel_1 sel_2 sel_3 vg_0 vg_1 vg_2 vg_3 vss
xr00 vg_0 sel_0 bb_0 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr01 vg_1 sel_0 bb_1 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr02 vg_2 sel_0 bb_2 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr03 vg_3 sel_0 bb_3 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr10 vg_1 sel_1 bb_0 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr11 vg_2 sel_1 bb_1 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr12 vg_3 sel_1 bb_2 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr13 vg_0 sel_1 bb_3 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr20 vg_2 sel_2 bb_0 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr21 vg_3 sel_2 bb_1 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr22 vg_0 sel_2 bb_2 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr23 vg_1 sel_2 bb_3 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr30 vg_3 sel_3 bb_0 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr31 vg_0 sel_3 bb_1 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr32 vg_1 sel_3 bb_2 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
xr33 vg_2 sel_3 bb_3 vss sg13_lv_nmos w=11.96u l=130n ng=2 m=1
.ends vm_rotator

.subckt vm_slice rf_p rf_n ph_0 ph_1 ph_2 ph_3 bb_0 bb_1 bb_2 bb_3 vss
xmn0 bb_2 ph_0 m_n vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmn1 bb_3 ph_1 m_n vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmn2 bb_0 ph_2 m_n vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmn3 bb_1 ph_3 m_n vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmp0 bb_0 ph_0 m_p vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmp1 bb_1 ph_1 m_p vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmp2 bb_2 ph_2 m_p vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmp3 bb_3 ph_3 m_p vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xrn rf_n m_n vss rppd w=1u l=3.65u b=0 m=1
xrp rf_p m_p vss rppd w=1u l=3.65u b=0 m=1
.ends vm_slice

.subckt vm_unit rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel_0 sel_1 sel_2 sel_3 vg_0 vg_1 vg_2 vg_3 vss
xrotator bb_0 bb_1 bb_2 bb_3 sel_0 sel_1 sel_2 sel_3 vg_0 vg_1 vg_2 vg_3 vss vm_rotator
xslice rf_p rf_n ph_0 ph_1 ph_2 ph_3 bb_0 bb_1 bb_2 bb_3 vss vm_slice
.ends vm_unit
