* an ideal stand-in for cml_and2_m, with its differential output at +-swing and its function
* given by and_gate (1 for AND, 0 for OR)
.subckt cml_and2_m A A_N B B_N Y Y_N VCC VEE VBIAS VDD
.param swing = 0.25 and_gate = 1
by Y VEE v = v(VCC) - swing * (((v(A) > v(A_N)) * (v(B) > v(B_N)) * and_gate + ((v(A) > v(A_N)) + (v(B) > v(B_N)) > 0) * (1 - and_gate)) > 0.5 ? 0 : 1)
byn Y_N VEE v = v(VCC) - swing * (((v(A) > v(A_N)) * (v(B) > v(B_N)) * and_gate + ((v(A) > v(A_N)) + (v(B) > v(B_N)) > 0) * (1 - and_gate)) > 0.5 ? 1 : 0)
.ends
