* written by herds.netlist.spice from specs/vm.toml by herds size vm; rebuild instead of editing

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
