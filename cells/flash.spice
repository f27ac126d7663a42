* written by herds.netlist.spice from specs/flash.toml by herds size flash; rebuild instead of editing

.subckt flash vin_p vin_n vrefp vrefn clk vbias b_0 b_1 b_2 b_3 vdd vss
xbias vbias vbias vss vss sg13_lv_nmos w=7.46u l=2u ng=1 m=1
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
xenc d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 d_15 b_0 b_1 b_2 b_3 vdd vss flash_encoder
xrl00 tap_1 vrefn vss rppd w=2u l=660n b=0 m=1
xrl01 tap_2 tap_1 vss rppd w=2u l=660n b=0 m=1
xrl02 tap_3 tap_2 vss rppd w=2u l=660n b=0 m=1
xrl03 tap_4 tap_3 vss rppd w=2u l=660n b=0 m=1
xrl04 tap_5 tap_4 vss rppd w=2u l=660n b=0 m=1
xrl05 tap_6 tap_5 vss rppd w=2u l=660n b=0 m=1
xrl06 tap_7 tap_6 vss rppd w=2u l=660n b=0 m=1
xrl07 tap_8 tap_7 vss rppd w=2u l=660n b=0 m=1
xrl08 tap_9 tap_8 vss rppd w=2u l=660n b=0 m=1
xrl09 tap_10 tap_9 vss rppd w=2u l=660n b=0 m=1
xrl10 tap_11 tap_10 vss rppd w=2u l=660n b=0 m=1
xrl11 tap_12 tap_11 vss rppd w=2u l=660n b=0 m=1
xrl12 tap_13 tap_12 vss rppd w=2u l=660n b=0 m=1
xrl13 tap_14 tap_13 vss rppd w=2u l=660n b=0 m=1
xrl14 tap_15 tap_14 vss rppd w=2u l=660n b=0 m=1
xrl15 vrefp tap_15 vss rppd w=2u l=660n b=0 m=1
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
xra pre_p vin_n tail_r vss sg13_lv_nmos w=3.73u l=2u ng=1 m=1
xrb pre_n vref_n tail_r vss sg13_lv_nmos w=3.73u l=2u ng=1 m=1
xsa pre_n vin_p tail_s vss sg13_lv_nmos w=3.73u l=2u ng=1 m=1
xsb pre_p vref_p tail_s vss sg13_lv_nmos w=3.73u l=2u ng=1 m=1
xtr tail_r vbias vss vss sg13_lv_nmos w=7.46u l=2u ng=1 m=1
xts tail_s vbias vss vss sg13_lv_nmos w=7.46u l=2u ng=1 m=1
.ends flash_comparator

.subckt flash_encoder d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 d_15 b_0 b_1 b_2 b_3 vdd vss
xnc01 c_1 nc_1 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc02 c_2 nc_2 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc03 c_3 nc_3 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc04 c_4 nc_4 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc05 c_5 nc_5 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc06 c_6 nc_6 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc07 c_7 nc_7 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc08 c_8 nc_8 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc09 c_9 nc_9 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc10 c_10 nc_10 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc11 c_11 nc_11 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc12 c_12 nc_12 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc13 c_13 nc_13 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc14 c_14 nc_14 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnc15 c_15 nc_15 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm01a nc_1 vdd m01_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm01b m01_na d_1 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm01c nc_1 d_2 m01_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm01d m01_nc vdd vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm01e m01_nc d_1 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm02a nc_2 d_1 m02_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm02b m02_na d_2 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm02c nc_2 d_3 m02_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm02d m02_nc d_1 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm02e m02_nc d_2 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm03a nc_3 d_2 m03_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm03b m03_na d_3 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm03c nc_3 d_4 m03_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm03d m03_nc d_2 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm03e m03_nc d_3 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm04a nc_4 d_3 m04_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm04b m04_na d_4 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm04c nc_4 d_5 m04_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm04d m04_nc d_3 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm04e m04_nc d_4 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm05a nc_5 d_4 m05_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm05b m05_na d_5 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm05c nc_5 d_6 m05_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm05d m05_nc d_4 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm05e m05_nc d_5 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm06a nc_6 d_5 m06_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm06b m06_na d_6 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm06c nc_6 d_7 m06_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm06d m06_nc d_5 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm06e m06_nc d_6 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm07a nc_7 d_6 m07_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm07b m07_na d_7 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm07c nc_7 d_8 m07_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm07d m07_nc d_6 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm07e m07_nc d_7 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm08a nc_8 d_7 m08_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm08b m08_na d_8 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm08c nc_8 d_9 m08_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm08d m08_nc d_7 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm08e m08_nc d_8 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm09a nc_9 d_8 m09_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm09b m09_na d_9 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm09c nc_9 d_10 m09_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm09d m09_nc d_8 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm09e m09_nc d_9 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm10a nc_10 d_9 m10_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm10b m10_na d_10 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm10c nc_10 d_11 m10_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm10d m10_nc d_9 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm10e m10_nc d_10 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm11a nc_11 d_10 m11_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm11b m11_na d_11 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm11c nc_11 d_12 m11_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm11d m11_nc d_10 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm11e m11_nc d_11 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm12a nc_12 d_11 m12_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm12b m12_na d_12 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm12c nc_12 d_13 m12_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm12d m12_nc d_11 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm12e m12_nc d_12 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm13a nc_13 d_12 m13_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm13b m13_na d_13 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm13c nc_13 d_14 m13_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm13d m13_nc d_12 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm13e m13_nc d_13 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm14a nc_14 d_13 m14_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm14b m14_na d_14 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm14c nc_14 d_15 m14_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm14d m14_nc d_13 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm14e m14_nc d_14 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm15a nc_15 d_14 m15_na vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm15b m15_na d_15 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm15c nc_15 vss m15_nc vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm15d m15_nc d_14 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnm15e m15_nc d_15 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x0g0a or0x_0_0 t0_1 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x0g0b or0x_0_0 t0_3 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x0g1a or0x_0_1 t0_5 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x0g1b or0x_0_1 t0_7 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x0g2a or0x_0_2 t0_9 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x0g2b or0x_0_2 t0_11 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x0g3a or0x_0_3 t0_13 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x0g3b or0x_0_3 c_15 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x1g0a or0x_1_0 or0x_0_0 or0x1g0_mid vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x1g0b or0x1g0_mid or0x_0_1 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x1g1a or0x_1_1 or0x_0_2 or0x1g1_mid vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x1g1b or0x1g1_mid or0x_0_3 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x2g0a or0x_2_0 or0x_1_0 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0x2g0b or0x_2_0 or0x_1_1 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor0xout b_0 or0x_2_0 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor1x0g0a or1x_0_0 t1_2 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor1x0g0b or1x_0_0 t1_6 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor1x0g1a or1x_0_1 t1_10 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor1x0g1b or1x_0_1 c_14 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor1x1g0a or1x_1_0 or1x_0_0 or1x1g0_mid vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor1x1g0b or1x1g0_mid or1x_0_1 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor1xbuf_a or1x_buffered or1x_1_0 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor1xbuf_b b_1 or1x_buffered vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor2x0g0a or2x_0_0 t2_4 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor2x0g0b or2x_0_0 c_12 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor2xout b_2 or2x_0_0 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor3xbuf_a or3x_buffered c_8 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnor3xbuf_b b_3 or3x_buffered vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x01a t0_1 nc_1 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x01b t0_1 c_2 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x03a t0_3 nc_3 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x03b t0_3 c_4 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x05a t0_5 nc_5 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x05b t0_5 c_6 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x07a t0_7 nc_7 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x07b t0_7 c_8 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x09a t0_9 nc_9 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x09b t0_9 c_10 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x11a t0_11 nc_11 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x11b t0_11 c_12 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x13a t0_13 nc_13 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm0x13b t0_13 c_14 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm1x02a t1_2 nc_2 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm1x02b t1_2 c_4 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm1x06a t1_6 nc_6 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm1x06b t1_6 c_8 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm1x10a t1_10 nc_10 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm1x10b t1_10 c_12 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm2x04a t2_4 nc_4 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xnterm2x04b t2_4 c_8 vss vss sg13_lv_nmos w=500n l=130n ng=1 m=1
xpc01 c_1 nc_1 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc02 c_2 nc_2 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc03 c_3 nc_3 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc04 c_4 nc_4 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc05 c_5 nc_5 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc06 c_6 nc_6 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc07 c_7 nc_7 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc08 c_8 nc_8 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc09 c_9 nc_9 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc10 c_10 nc_10 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc11 c_11 nc_11 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc12 c_12 nc_12 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc13 c_13 nc_13 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc14 c_14 nc_14 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpc15 c_15 nc_15 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm01a nc_1 vdd m01_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm01b m01_pa d_1 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm01c nc_1 d_2 m01_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm01d m01_pc vdd vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm01e m01_pc d_1 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm02a nc_2 d_1 m02_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm02b m02_pa d_2 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm02c nc_2 d_3 m02_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm02d m02_pc d_1 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm02e m02_pc d_2 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm03a nc_3 d_2 m03_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm03b m03_pa d_3 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm03c nc_3 d_4 m03_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm03d m03_pc d_2 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm03e m03_pc d_3 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm04a nc_4 d_3 m04_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm04b m04_pa d_4 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm04c nc_4 d_5 m04_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm04d m04_pc d_3 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm04e m04_pc d_4 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm05a nc_5 d_4 m05_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm05b m05_pa d_5 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm05c nc_5 d_6 m05_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm05d m05_pc d_4 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm05e m05_pc d_5 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm06a nc_6 d_5 m06_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm06b m06_pa d_6 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm06c nc_6 d_7 m06_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm06d m06_pc d_5 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm06e m06_pc d_6 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm07a nc_7 d_6 m07_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm07b m07_pa d_7 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm07c nc_7 d_8 m07_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm07d m07_pc d_6 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm07e m07_pc d_7 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm08a nc_8 d_7 m08_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm08b m08_pa d_8 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm08c nc_8 d_9 m08_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm08d m08_pc d_7 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm08e m08_pc d_8 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm09a nc_9 d_8 m09_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm09b m09_pa d_9 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm09c nc_9 d_10 m09_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm09d m09_pc d_8 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm09e m09_pc d_9 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm10a nc_10 d_9 m10_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm10b m10_pa d_10 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm10c nc_10 d_11 m10_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm10d m10_pc d_9 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm10e m10_pc d_10 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm11a nc_11 d_10 m11_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm11b m11_pa d_11 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm11c nc_11 d_12 m11_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm11d m11_pc d_10 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm11e m11_pc d_11 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm12a nc_12 d_11 m12_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm12b m12_pa d_12 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm12c nc_12 d_13 m12_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm12d m12_pc d_11 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm12e m12_pc d_12 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm13a nc_13 d_12 m13_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm13b m13_pa d_13 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm13c nc_13 d_14 m13_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm13d m13_pc d_12 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm13e m13_pc d_13 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm14a nc_14 d_13 m14_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm14b m14_pa d_14 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm14c nc_14 d_15 m14_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm14d m14_pc d_13 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm14e m14_pc d_14 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm15a nc_15 d_14 m15_pa vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm15b m15_pa d_15 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm15c nc_15 vss m15_pc vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm15d m15_pc d_14 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpm15e m15_pc d_15 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x0g0a or0x0g0_mid t0_1 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x0g0b or0x_0_0 t0_3 or0x0g0_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x0g1a or0x0g1_mid t0_5 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x0g1b or0x_0_1 t0_7 or0x0g1_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x0g2a or0x0g2_mid t0_9 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x0g2b or0x_0_2 t0_11 or0x0g2_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x0g3a or0x0g3_mid t0_13 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x0g3b or0x_0_3 c_15 or0x0g3_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x1g0a or0x_1_0 or0x_0_0 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x1g0b or0x_1_0 or0x_0_1 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x1g1a or0x_1_1 or0x_0_2 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x1g1b or0x_1_1 or0x_0_3 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x2g0a or0x2g0_mid or0x_1_0 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0x2g0b or0x_2_0 or0x_1_1 or0x2g0_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor0xout b_0 or0x_2_0 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor1x0g0a or1x0g0_mid t1_2 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor1x0g0b or1x_0_0 t1_6 or1x0g0_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor1x0g1a or1x0g1_mid t1_10 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor1x0g1b or1x_0_1 c_14 or1x0g1_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor1x1g0a or1x_1_0 or1x_0_0 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor1x1g0b or1x_1_0 or1x_0_1 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor1xbuf_a or1x_buffered or1x_1_0 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor1xbuf_b b_1 or1x_buffered vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor2x0g0a or2x0g0_mid t2_4 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor2x0g0b or2x_0_0 c_12 or2x0g0_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor2xout b_2 or2x_0_0 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor3xbuf_a or3x_buffered c_8 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpor3xbuf_b b_3 or3x_buffered vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x01a term0x01_mid nc_1 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x01b t0_1 c_2 term0x01_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x03a term0x03_mid nc_3 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x03b t0_3 c_4 term0x03_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x05a term0x05_mid nc_5 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x05b t0_5 c_6 term0x05_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x07a term0x07_mid nc_7 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x07b t0_7 c_8 term0x07_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x09a term0x09_mid nc_9 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x09b t0_9 c_10 term0x09_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x11a term0x11_mid nc_11 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x11b t0_11 c_12 term0x11_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x13a term0x13_mid nc_13 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm0x13b t0_13 c_14 term0x13_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm1x02a term1x02_mid nc_2 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm1x02b t1_2 c_4 term1x02_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm1x06a term1x06_mid nc_6 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm1x06b t1_6 c_8 term1x06_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm1x10a term1x10_mid nc_10 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm1x10b t1_10 c_12 term1x10_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm2x04a term2x04_mid nc_4 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
xpterm2x04b t2_4 c_8 term2x04_mid vdd sg13_lv_pmos w=1u l=130n ng=1 m=1
.ends flash_encoder
