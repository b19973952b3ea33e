* tspc_dff_1: rising-edge true-single-phase-clock D flip-flop with a static output
* CLK is buffered by two inverters (ckb, ck) so that a slow clock edge never opens
* the n and p stages at once. X, Y and QB are the three TSPC stages, and Q is buffered.
.SUBCKT tspc_dff_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock buffer
MN1 ckb CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 ckb CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2 ck ckb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 ck ckb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* stage 1: X follows !D while CK is low
MP3 a D VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP4 X ck a VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN3 X D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* stage 2: Y precharged while CK is low, evaluates !X on the rising edge
MP5 Y ck VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN4 Y X b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 b ck VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* weak keeper on Y while QB is low, so a clock stopped high never leaves Y floating between the rails
MP8 Y QB VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
* stage 3: QB takes !Y while CK is high and holds while CK is low
MP6 QB Y VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN6 QB ck c VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN7 c Y VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* static output
MN8 Q QB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 Q QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
