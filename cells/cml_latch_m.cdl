* cml_latch_m: two-level current switch, Q follows D while CK is high and holds while it is low;
* the tail is rppd and rsil in series
.subckt cml_latch_m D D_N CK CK_N Q Q_N VCC VEE VBIAS VDD
XQ1 Q_N D UPPER VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 Q D_N UPPER VEE npn13G2 Nx=2 le=0.9u we=0.07u
* the hold pair, each base on the output that its collector keeps
XQ3 Q_N Q HOLD VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ4 Q Q_N HOLD VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ5 UPPER CK TAIL VEE npn13G2 Nx=2 le=0.9u we=0.07u
XQ6 HOLD CK_N TAIL VEE npn13G2 Nx=2 le=0.9u we=0.07u
XRL1 VCC Q_N VEE rppd w=1u l=1.115u
XRL2 VCC Q VEE rppd w=1u l=1.115u
XRT TAIL TAIL_1 VEE rppd w=1u l=1.07u
XRS1 TAIL_1 TAIL_2 VEE rsil w=0.6u l=10.8u
XRS2 TAIL_2 TAIL_3 VEE rsil w=0.6u l=10.8u
XRS3 TAIL_3 TAIL_4 VEE rsil w=0.6u l=10.8u
XRS4 TAIL_4 TAIL_5 VEE rsil w=0.6u l=10.8u
XRS5 TAIL_5 VEE VEE rsil w=0.6u l=10.8u
.ends
