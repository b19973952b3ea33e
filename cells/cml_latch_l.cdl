* cml_latch_l: two-level current switch, Q follows D while CK is high and holds while it is low;
* the tail is rppd and rsil in series
.subckt cml_latch_l D D_N CK CK_N Q Q_N VCC VEE VBIAS VDD
XQ1 Q_N D UPPER VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 Q D_N UPPER VEE npn13G2 Nx=1 le=0.9u we=0.07u
* the hold pair, each base on the output that its collector keeps
XQ3 Q_N Q HOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 Q Q_N HOLD VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 UPPER CK TAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 HOLD CK_N TAIL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRL1 VCC Q_N VEE rppd w=0.5u l=1.6u
XRL2 VCC Q VEE rppd w=0.5u l=1.6u
XRT TAIL TAIL_1 VEE rppd w=0.5u l=1.54u
XRS1 TAIL_1 TAIL_2 VEE rsil w=0.5u l=12.42u
XRS2 TAIL_2 TAIL_3 VEE rsil w=0.5u l=12.42u
XRS3 TAIL_3 TAIL_4 VEE rsil w=0.5u l=12.42u
XRS4 TAIL_4 TAIL_5 VEE rsil w=0.5u l=12.42u
XRS5 TAIL_5 TAIL_6 VEE rsil w=0.5u l=12.42u
XRS6 TAIL_6 TAIL_7 VEE rsil w=0.5u l=12.42u
XRS7 TAIL_7 TAIL_8 VEE rsil w=0.5u l=12.42u
XRS8 TAIL_8 TAIL_9 VEE rsil w=0.5u l=12.42u
XRS9 TAIL_9 TAIL_10 VEE rsil w=0.5u l=12.42u
XRS10 TAIL_10 VEE VEE rsil w=0.5u l=12.42u
.ends
