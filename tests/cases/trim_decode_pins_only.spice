* trim_decode stand-in whose outputs copy trim pins with no gating, to give the reset bench a known count of unknown outputs
.subckt trim_decode vdd vss trim_en trim0 trim1 trim2 trim3 trim4 sel_coarse0 sel_coarse1 sel_coarse2 sel_coarse3 sel_coarse_n0 sel_coarse_n1 sel_coarse_n2 sel_coarse_n3 sel_fine0 sel_fine1 sel_fine2 sel_fine3 sel_fine4 sel_fine5 sel_fine6 sel_fine7 sel_fine_n0 sel_fine_n1 sel_fine_n2 sel_fine_n3 sel_fine_n4 sel_fine_n5 sel_fine_n6 sel_fine_n7
Xsel_coarse0 sel_coarse0 trim3 vdd vss sg13g2_buf_1
Xsel_coarse1 sel_coarse1 trim3 vdd vss sg13g2_buf_1
Xsel_coarse2 sel_coarse2 trim3 vdd vss sg13g2_buf_1
Xsel_coarse3 sel_coarse3 trim3 vdd vss sg13g2_buf_1
Xsel_coarse_n0 sel_coarse_n0 trim3 vdd vss sg13g2_buf_1
Xsel_coarse_n1 sel_coarse_n1 trim3 vdd vss sg13g2_buf_1
Xsel_coarse_n2 sel_coarse_n2 trim3 vdd vss sg13g2_buf_1
Xsel_coarse_n3 sel_coarse_n3 trim3 vdd vss sg13g2_buf_1
Xsel_fine0 sel_fine0 trim0 vdd vss sg13g2_buf_1
Xsel_fine1 sel_fine1 trim0 vdd vss sg13g2_buf_1
Xsel_fine2 sel_fine2 trim0 vdd vss sg13g2_buf_1
Xsel_fine3 sel_fine3 trim0 vdd vss sg13g2_buf_1
Xsel_fine4 sel_fine4 trim0 vdd vss sg13g2_buf_1
Xsel_fine5 sel_fine5 trim0 vdd vss sg13g2_buf_1
Xsel_fine6 sel_fine6 trim0 vdd vss sg13g2_buf_1
Xsel_fine7 sel_fine7 trim0 vdd vss sg13g2_buf_1
Xsel_fine_n0 sel_fine_n0 trim0 vdd vss sg13g2_buf_1
Xsel_fine_n1 sel_fine_n1 trim0 vdd vss sg13g2_buf_1
Xsel_fine_n2 sel_fine_n2 trim0 vdd vss sg13g2_buf_1
Xsel_fine_n3 sel_fine_n3 trim0 vdd vss sg13g2_buf_1
Xsel_fine_n4 sel_fine_n4 trim0 vdd vss sg13g2_buf_1
Xsel_fine_n5 sel_fine_n5 trim0 vdd vss sg13g2_buf_1
Xsel_fine_n6 sel_fine_n6 trim0 vdd vss sg13g2_buf_1
Xsel_fine_n7 sel_fine_n7 trim0 vdd vss sg13g2_buf_1
.ends trim_decode
