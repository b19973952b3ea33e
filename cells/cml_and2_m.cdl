* cml_and2_m: two-level current switch, Y = A & B; the tail is rppd and rsil in series
.subckt cml_and2_m A A_N B B_N Y Y_N VCC VEE VBIAS VDD
XQ1 Y_N A UPPER VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 Y A_N UPPER VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ3 UPPER B TAIL VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ4 CASCODE B_N TAIL VEE npn13G2 Nx=2 le=0.9u we=0.07u
* with B low the current reaches Y through Q5, whose base sits at the high level, so that
* Q4 never sees VCC at its collector
XQ5 Y VCC CASCODE VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRL1 VCC Y_N VEE rppd w=1u l=1.115u
XRL2 VCC Y VEE rppd w=1u l=1.115u
XRT TAIL TAIL_1 VEE rppd w=1u l=1.07u
XRS1 TAIL_1 TAIL_2 VEE rsil w=0.6u l=10.8u
XRS2 TAIL_2 TAIL_3 VEE rsil w=0.6u l=10.8u
XRS3 TAIL_3 TAIL_4 VEE rsil w=0.6u l=10.8u
XRS4 TAIL_4 TAIL_5 VEE rsil w=0.6u l=10.8u
XRS5 TAIL_5 VEE VEE rsil w=0.6u l=10.8u
.ends
