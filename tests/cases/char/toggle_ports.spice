* a toggle cell whose ports all have roles
.subckt tspc_div2_1 Q CLK VDD VSS
.ends tspc_div2_1
