* cml_buf_array: cml_buf_l, cml_buf_m, cml_buf_m and cml_buf_h abutted in a row
.subckt cml_buf_array A1 A1_N Y1 Y1_N A2 A2_N Y2 Y2_N A3 A3_N Y3 Y3_N A4 A4_N Y4 Y4_N
+ VCC VEE VBIAS VDD
X1 A1 A1_N Y1 Y1_N VCC VEE VBIAS VDD cml_buf_l
X2 A2 A2_N Y2 Y2_N VCC VEE VBIAS VDD cml_buf_m
X3 A3 A3_N Y3 Y3_N VCC VEE VBIAS VDD cml_buf_m
X4 A4 A4_N Y4 Y4_N VCC VEE VBIAS VDD cml_buf_h
.ends
