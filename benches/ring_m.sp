* ring_m: stage delay of cml_buf_m from a ring of five, a second simulation for delay_ps

* Five stages, each loaded by the next alone, with the outputs of the last crossed, so the
* period is ten stage delays. It is taken between rising crossings 10 and 20 of stage 1.

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}

x1 p5 n5 p1 n1 vcc 0 vbias vdd_cmos cml_buf_m
x2 p1 n1 p2 n2 vcc 0 vbias vdd_cmos cml_buf_m
x3 p2 n2 p3 n3 vcc 0 vbias vdd_cmos cml_buf_m
x4 p3 n3 p4 n4 vcc 0 vbias vdd_cmos cml_buf_m
x5 p4 n4 n5 p5 vcc 0 vbias vdd_cmos cml_buf_m

* unbalanced start, so that the ring does not rest at its metastable point
.ic v(p1)={vdd} v(n1)={vdd - 0.285}

.control
set noaskquit
tran 0.2p 1.2n
let v_1 = v(p1) - v(n1)
meas tran t_first when v_1=0 rise=10
meas tran t_last when v_1=0 rise=20
let ring_stage_ps = 1e12 * (t_last - t_first) / (10 * 10)
print ring_stage_ps
.endc

.end
