* cml_buf_h: one-level current switch, resistor tail
.subckt cml_buf_h A A_N Y Y_N VCC VEE VBIAS VDD
XQ1 Y_N A TAIL VEE npn13G2 Nx=3 le=0.9u we=0.07u
XQ2 Y A_N TAIL VEE npn13G2 Nx=3 le=0.9u we=0.07u
XRL1 VCC Y_N VEE rppd w=2.2u l=0.94u
XRL2 VCC Y VEE rppd w=2.2u l=0.94u
XRT TAIL VEE VEE rppd w=2.2u l=6.67u
.ends
