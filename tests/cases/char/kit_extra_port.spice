* a port with no role: SCE
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B SCE VDD VSS
.ends sg13g2_dfrbp_1
