* cml_div2_chain: cml_buf_m, cml_div2_m and cml_div2_m abutted in a row
.subckt cml_div2_chain A1 A1_N Y1 Y1_N CK2 CK2_N Q2 Q2_N CK3 CK3_N Q3 Q3_N VCC VEE VBIAS VDD
X1 A1 A1_N Y1 Y1_N VCC VEE VBIAS VDD cml_buf_m
X2 CK2 CK2_N Q2 Q2_N VCC VEE VBIAS VDD cml_div2_m
X3 CK3 CK3_N Q3 Q3_N VCC VEE VBIAS VDD cml_div2_m
.ends
