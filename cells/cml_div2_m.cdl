* cml_div2_m: a cml_latch_m master and slave in a loop, toggling Q on each rising CK; the
* clock follower moves CK to the lower pairs' level
.subckt cml_div2_m CK CK_N Q Q_N VCC VEE VBIAS VDD
XQF1 VCC CK CKL VEE npn13G2 Nx=1 le=0.9u we=0.07u
XQF2 VCC CK_N CKL_N VEE npn13G2 Nx=1 le=0.9u we=0.07u
XRF1 CKL VEE VEE rppd w=0.6u l=7.35u
XRF2 CKL_N VEE VEE rppd w=0.6u l=7.35u
* the master is open while CK is low and takes the slave's Q_N, the slave is open while CK is high
XM Q_N Q CKL_N CKL M M_N VCC VEE VBIAS VDD cml_latch_m
XS M M_N CKL CKL_N Q Q_N VCC VEE VBIAS VDD cml_latch_m
.ends
