* ring_m: stage delay of cml_buf_m from two rings of five, second simulations for delay_ps and delay_fo3_ps

* In each ring the outputs of the last stage are crossed, so the period is ten stage delays.
* It is taken between rising crossings 10 and 20 of stage 1. The first ring loads each stage
* with the next alone. In the second, each stage also drives two more cml_buf_m, whose outputs
* are left open, and 10 fF from each output to VEE: the standard load.

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}

x1 p5 n5 p1 n1 vcc 0 vbias vdd_cmos cml_buf_m
x2 p1 n1 p2 n2 vcc 0 vbias vdd_cmos cml_buf_m
x3 p2 n2 p3 n3 vcc 0 vbias vdd_cmos cml_buf_m
x4 p3 n3 p4 n4 vcc 0 vbias vdd_cmos cml_buf_m
x5 p4 n4 n5 p5 vcc 0 vbias vdd_cmos cml_buf_m

* standard-load ring
xs1 q5 m5 q1 m1 vcc 0 vbias vdd_cmos cml_buf_m
xs2 q1 m1 q2 m2 vcc 0 vbias vdd_cmos cml_buf_m
xs3 q2 m2 q3 m3 vcc 0 vbias vdd_cmos cml_buf_m
xs4 q3 m3 q4 m4 vcc 0 vbias vdd_cmos cml_buf_m
xs5 q4 m4 m5 q5 vcc 0 vbias vdd_cmos cml_buf_m
xe1a q1 m1 e1a e1a_n vcc 0 vbias vdd_cmos cml_buf_m
xe1b q1 m1 e1b e1b_n vcc 0 vbias vdd_cmos cml_buf_m
xe2a q2 m2 e2a e2a_n vcc 0 vbias vdd_cmos cml_buf_m
xe2b q2 m2 e2b e2b_n vcc 0 vbias vdd_cmos cml_buf_m
xe3a q3 m3 e3a e3a_n vcc 0 vbias vdd_cmos cml_buf_m
xe3b q3 m3 e3b e3b_n vcc 0 vbias vdd_cmos cml_buf_m
xe4a q4 m4 e4a e4a_n vcc 0 vbias vdd_cmos cml_buf_m
xe4b q4 m4 e4b e4b_n vcc 0 vbias vdd_cmos cml_buf_m
xe5a m5 q5 e5a e5a_n vcc 0 vbias vdd_cmos cml_buf_m
xe5b m5 q5 e5b e5b_n vcc 0 vbias vdd_cmos cml_buf_m
c1 q1 0 10f
c1n m1 0 10f
c2 q2 0 10f
c2n m2 0 10f
c3 q3 0 10f
c3n m3 0 10f
c4 q4 0 10f
c4n m4 0 10f
c5 q5 0 10f
c5n m5 0 10f

* unbalanced start, so that neither ring rests at its metastable point
.ic v(p1)={vdd} v(n1)={vdd - 0.285} v(q1)={vdd} v(m1)={vdd - 0.285}

.control
set noaskquit
set num_threads=1
tran 0.2p 1.2n
let v_1 = v(p1) - v(n1)
meas tran t_first when v_1=0 rise=10
meas tran t_last when v_1=0 rise=20
let ring_stage_ps = 1e12 * (t_last - t_first) / (10 * 10)
print ring_stage_ps
let v_s1 = v(q1) - v(m1)
meas tran s_first when v_s1=0 rise=5
meas tran s_last when v_s1=0 rise=10
let ring_fo3_stage_ps = 1e12 * (s_last - s_first) / (5 * 10)
print ring_fo3_stage_ps
.endc

.end
