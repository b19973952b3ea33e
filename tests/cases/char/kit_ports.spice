* the kit's flip-flop: RESET_B is tied high and Q_N is an output left open
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends sg13g2_dfrbp_1
