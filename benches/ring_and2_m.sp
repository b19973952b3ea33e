* ring_and2_m: stage delays of cml_and2_m from two rings of five, second simulations for its delays

* The outputs of the last stage are crossed, so each period is ten stage delays, taken between rising
* crossings 5 and 10 of stage 1. In the first ring each stage drives the next one's A, with B held high
* at L2. In the second each stage drives the next one's B through an emitter follower (Nx 1, rppd
* pull-down), with A held high at L1, so a stage is the follower and the lower input together. Each
* stage of the second ring also drives the A pair of one more cml_and2_m, whose outputs are left open,
* so that it carries the fan-out of one of the timing bench besides the follower.

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vhold lh 0 {vdd - vbe}
vhold_n lh_n 0 {vdd - vbe - 0.285}
vhigh ah 0 {vdd}
vhigh_n ah_n 0 {vdd - 0.285}

* upper ring
xu1 p5 n5 lh lh_n p1 n1 vcc 0 vbias vdd_cmos cml_and2_m
xu2 p1 n1 lh lh_n p2 n2 vcc 0 vbias vdd_cmos cml_and2_m
xu3 p2 n2 lh lh_n p3 n3 vcc 0 vbias vdd_cmos cml_and2_m
xu4 p3 n3 lh lh_n p4 n4 vcc 0 vbias vdd_cmos cml_and2_m
xu5 p4 n4 lh lh_n n5 p5 vcc 0 vbias vdd_cmos cml_and2_m

* lower ring
xf1 vcc q5 b1 0 npn13g2 nx=1
xf1_n vcc m5 b1_n 0 npn13g2 nx=1
xr1 b1 0 0 rppd w=0.5u l=6.1u
xr1_n b1_n 0 0 rppd w=0.5u l=6.1u
xl1 ah ah_n b1 b1_n q1 m1 vcc 0 vbias vdd_cmos cml_and2_m
xd1 q1 m1 lh lh_n d1 d1_n vcc 0 vbias vdd_cmos cml_and2_m
xf2 vcc q1 b2 0 npn13g2 nx=1
xf2_n vcc m1 b2_n 0 npn13g2 nx=1
xr2 b2 0 0 rppd w=0.5u l=6.1u
xr2_n b2_n 0 0 rppd w=0.5u l=6.1u
xl2 ah ah_n b2 b2_n q2 m2 vcc 0 vbias vdd_cmos cml_and2_m
xd2 q2 m2 lh lh_n d2 d2_n vcc 0 vbias vdd_cmos cml_and2_m
xf3 vcc q2 b3 0 npn13g2 nx=1
xf3_n vcc m2 b3_n 0 npn13g2 nx=1
xr3 b3 0 0 rppd w=0.5u l=6.1u
xr3_n b3_n 0 0 rppd w=0.5u l=6.1u
xl3 ah ah_n b3 b3_n q3 m3 vcc 0 vbias vdd_cmos cml_and2_m
xd3 q3 m3 lh lh_n d3 d3_n vcc 0 vbias vdd_cmos cml_and2_m
xf4 vcc q3 b4 0 npn13g2 nx=1
xf4_n vcc m3 b4_n 0 npn13g2 nx=1
xr4 b4 0 0 rppd w=0.5u l=6.1u
xr4_n b4_n 0 0 rppd w=0.5u l=6.1u
xl4 ah ah_n b4 b4_n q4 m4 vcc 0 vbias vdd_cmos cml_and2_m
xd4 q4 m4 lh lh_n d4 d4_n vcc 0 vbias vdd_cmos cml_and2_m
xf5 vcc q4 b5 0 npn13g2 nx=1
xf5_n vcc m4 b5_n 0 npn13g2 nx=1
xr5 b5 0 0 rppd w=0.5u l=6.1u
xr5_n b5_n 0 0 rppd w=0.5u l=6.1u
xl5 ah ah_n b5 b5_n m5 q5 vcc 0 vbias vdd_cmos cml_and2_m
xd5 m5 q5 lh lh_n d5 d5_n vcc 0 vbias vdd_cmos cml_and2_m

* unbalanced start, so that neither ring rests at its metastable point
.ic v(p1)={vdd} v(n1)={vdd - 0.285} v(q1)={vdd} v(m1)={vdd - 0.285}

.control
set noaskquit
set num_threads=1
tran 0.2p 1.5n
let v_u = v(p1) - v(n1)
meas tran u_first when v_u=0 rise=5
meas tran u_last when v_u=0 rise=10
let ring_upper_stage_ps = 1e12 * (u_last - u_first) / (5 * 10)
print ring_upper_stage_ps
let v_l = v(q1) - v(m1)
meas tran l_first when v_l=0 rise=5
meas tran l_last when v_l=0 rise=10
let ring_lower_stage_ps = 1e12 * (l_last - l_first) / (5 * 10)
print ring_lower_stage_ps
.endc

.end
