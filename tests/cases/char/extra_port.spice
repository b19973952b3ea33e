.subckt tspc_dff_1 Q CLK D EN VDD VSS
.ends tspc_dff_1
