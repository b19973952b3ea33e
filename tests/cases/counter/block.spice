* a stand-in for signoff's netlist of the routed counter, with its port order
.subckt tspc_counter CLK FOUT FOUT2 MC N[0] N[1] N[2] N[3] N[4] VSS VDD
X0 a_1_2# N[0] VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u
X1 FOUT N[4] VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.12u l=0.13u
C0 CLK VSS 1f
.ends
