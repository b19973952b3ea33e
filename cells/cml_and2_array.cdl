* cml_and2_array: cml_buf_m, cml_and2_l, cml_and2_m, cml_and2_h and cml_buf_m abutted in a row
.subckt cml_and2_array A1 A1_N Y1 Y1_N A2 A2_N B2 B2_N Y2 Y2_N A3 A3_N B3 B3_N Y3 Y3_N A4 A4_N
+ B4 B4_N Y4 Y4_N A5 A5_N Y5 Y5_N VCC VEE VBIAS VDD
X1 A1 A1_N Y1 Y1_N VCC VEE VBIAS VDD cml_buf_m
X2 A2 A2_N B2 B2_N Y2 Y2_N VCC VEE VBIAS VDD cml_and2_l
X3 A3 A3_N B3 B3_N Y3 Y3_N VCC VEE VBIAS VDD cml_and2_m
X4 A4 A4_N B4 B4_N Y4 Y4_N VCC VEE VBIAS VDD cml_and2_h
X5 A5 A5_N Y5 Y5_N VCC VEE VBIAS VDD cml_buf_m
.ends
