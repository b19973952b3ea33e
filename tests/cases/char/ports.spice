* a cell whose ports all have roles, and one with a port that has none
.subckt tspc_dff_1 Q CLK D VDD VSS
.ends tspc_dff_1
