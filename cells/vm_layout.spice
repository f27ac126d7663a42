* written by herds.netlist.spice from specs/vm.toml by herds size vm; rebuild instead of editing

.subckt vm_dummy vss
xmn0 vss vss vss vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmn1 vss vss vss vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmn2 vss vss vss vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmn3 vss vss vss vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmp0 vss vss vss vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmp1 vss vss vss vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmp2 vss vss vss vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xmp3 vss vss vss vss sg13_lv_nmos w=2.18u l=130n ng=1 m=1
xrn vss vss vss rppd w=1u l=3.65u b=0 m=1
xrp vss vss vss rppd w=1u l=3.65u b=0 m=1
.ends vm_dummy

.subckt vm_tile rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel1_0 sel1_1 sel1_2 sel1_3 sel2_0 sel2_1 sel2_2 sel2_3 sel3_0 sel3_1 sel3_2 sel3_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_0 vg_1 vg_2 vg_3 vss
xu00 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel1_0 sel1_1 sel1_2 sel1_3 vg_0 vg_1 vg_2 vg_3 vss vm_unit
xu01 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel2_0 sel2_1 sel2_2 sel2_3 vg_0 vg_1 vg_2 vg_3 vss vm_unit
xu10 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel3_0 sel3_1 sel3_2 sel3_3 vg_0 vg_1 vg_2 vg_3 vss vm_unit
xu11 rf_p rf_n ph_0 ph_1 ph_2 ph_3 sel4_0 sel4_1 sel4_2 sel4_3 vg_0 vg_1 vg_2 vg_3 vss vm_unit
.ends vm_tile
