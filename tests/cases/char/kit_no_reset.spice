* no RESET_B, which the kind ties high
.subckt sg13g2_dfrbp_1 Q Q_N CLK D VDD VSS
.ends sg13g2_dfrbp_1
