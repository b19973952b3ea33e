* kit_divider: the kit's sg13g2_dfrbp_1 as a divide-by-two, with the ports of tspc_div2_1

* Q_N feeds D and RESET_B is tied to VDD, so reset is never asserted and its gate current
* is drawn from the cell's own supply
.subckt kit_divider Q CLK VDD VSS
xflop Q qn CLK qn VDD VDD VSS sg13g2_dfrbp_1
.ends kit_divider
