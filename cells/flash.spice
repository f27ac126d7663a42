* written by herds.netlist.spice from specs/flash.toml by herds size flash; rebuild instead of editing

.subckt flash vin_p vin_n tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 tap_8 tap_9 tap_10 tap_11 tap_12 tap_13 tap_14 tap_15 clk vbias d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 d_15 vdd vss
xcmp01 vin_p vin_n tap_1 tap_15 clk vbias d_1 db_1 vdd vss flash_comparator
xcmp02 vin_p vin_n tap_2 tap_14 clk vbias d_2 db_2 vdd vss flash_comparator
xcmp03 vin_p vin_n tap_3 tap_13 clk vbias d_3 db_3 vdd vss flash_comparator
xcmp04 vin_p vin_n tap_4 tap_12 clk vbias d_4 db_4 vdd vss flash_comparator
xcmp05 vin_p vin_n tap_5 tap_11 clk vbias d_5 db_5 vdd vss flash_comparator
xcmp06 vin_p vin_n tap_6 tap_10 clk vbias d_6 db_6 vdd vss flash_comparator
xcmp07 vin_p vin_n tap_7 tap_9 clk vbias d_7 db_7 vdd vss flash_comparator
xcmp08 vin_p vin_n tap_8 tap_8 clk vbias d_8 db_8 vdd vss flash_comparator
xcmp09 vin_p vin_n tap_9 tap_7 clk vbias d_9 db_9 vdd vss flash_comparator
xcmp10 vin_p vin_n tap_10 tap_6 clk vbias d_10 db_10 vdd vss flash_comparator
xcmp11 vin_p vin_n tap_11 tap_5 clk vbias d_11 db_11 vdd vss flash_comparator
xcmp12 vin_p vin_n tap_12 tap_4 clk vbias d_12 db_12 vdd vss flash_comparator
xcmp13 vin_p vin_n tap_13 tap_3 clk vbias d_13 db_13 vdd vss flash_comparator
xcmp14 vin_p vin_n tap_14 tap_2 clk vbias d_14 db_14 vdd vss flash_comparator
xcmp15 vin_p vin_n tap_15 tap_1 clk vbias d_15 db_15 vdd vss flash_comparator
.ends flash

.subckt flash_comparator vin_p vin_n vref_p vref_n clk vbias q qb vdd vss
xlcn_x x y side_p vss sg13_lv_nmos w=1u l=130n ng=1 m=1
xlcn_y y x side_n vss sg13_lv_nmos w=1u l=130n ng=1 m=1
xlcp_x x y vdd vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
xlcp_y y x vdd vdd sg13_lv_pmos w=2u l=130n ng=1 m=1
xlin_n side_n pre_n latch_s vss sg13_lv_nmos w=2u l=130n ng=1 m=1
xlin_p side_p pre_p latch_s vss sg13_lv_nmos w=2u l=130n ng=1 m=1
xln vdd pre_n vss rppd w=500n l=123.67u b=0 m=1
xlp vdd pre_p vss rppd w=500n l=123.67u b=0 m=1
xlreset_side_n side_n clk vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xlreset_side_p side_p clk vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xlreset_x x clk vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xlreset_y y clk vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xltail latch_s clk vss vss sg13_lv_nmos w=4u l=130n ng=1 m=1
xnbuffer_x set x vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnbuffer_y reset y vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnhold_qa q reset vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnhold_qb q qb vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnhold_qba qb set vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnhold_qbb qb q vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xpbuffer_x set x vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpbuffer_y reset y vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xphold_qa hold_q_mid reset vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xphold_qb q qb hold_q_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xphold_qba hold_qb_mid set vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xphold_qbb qb q hold_qb_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xra pre_p vref_p tail_r vss sg13_lv_nmos w=3.73u l=2u ng=1 m=1
xrb pre_n vref_n tail_r vss sg13_lv_nmos w=3.73u l=2u ng=1 m=1
xsa pre_n vin_p tail_s vss sg13_lv_nmos w=3.73u l=2u ng=1 m=1
xsb pre_p vin_n tail_s vss sg13_lv_nmos w=3.73u l=2u ng=1 m=1
xtr tail_r vbias vss vss sg13_lv_nmos w=7.46u l=2u ng=1 m=1
xts tail_s vbias vss vss sg13_lv_nmos w=7.46u l=2u ng=1 m=1
.ends flash_comparator
