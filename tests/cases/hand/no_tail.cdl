* test case: cml_buf_m without its tail resistor
* cml_buf_m: one-level current switch, resistor tail
.subckt cml_buf_m A A_N Y Y_N VCC VEE VBIAS VDD
XQ1 Y_N A TAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 Y A_N TAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRL1 VCC Y_N VEE rppd w=1.0u l=1.10u
XRL2 VCC Y VEE rppd w=1.0u l=1.10u
.ends
