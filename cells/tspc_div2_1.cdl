* tspc_div2_1: true-single-phase-clock toggle cell, Q divides CLK by two on its rising edges
* The three TSPC stages of tspc_dff_1 with QB fed back as the first stage's data, so the only
* data input is the cell's own state. CLK drives the stages directly, without a buffer.
.SUBCKT tspc_div2_1 Q CLK VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
* stage 1: X follows !QB while CLK is low
MP3 a QB VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP4 X CLK a VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN3 X QB VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* stage 2: Y precharged while CLK is low, evaluates !X on the rising edge
MP5 Y CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN4 Y X b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 b CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* weak keeper on Y while QB is low, so a clock stopped high never leaves Y floating between the rails
MP8 Y QB VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* stage 3: QB takes !Y while CLK is high and holds while CLK is low
MP6 QB Y VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN6 QB CLK c VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 c Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* static output
MN8 Q QB VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 Q QB VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS
