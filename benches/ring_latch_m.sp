* ring_latch_m: two cml_latch_m in a loop with their clock pairs held at mid-swing, a second simulation for self_ghz of cml_div2_m

* The loop of cml_div2_m built from two cml_latch_m cells: xmaster takes the slave's Q_N on its data
* pair and xslave the master's outputs. Both clock inputs of both latches come from one emitter
* follower (npn13G2 Nx 1, rppd pull-down of cml_div2_m's own size) whose base sits at the middle of
* the L1 swing, as in the self-oscillation run of the cml_div2 toggle bench, so both latches stay half
* open. The slave's outputs also drive the clock input of a cml_div2_m, the load of that run.

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vmid mid 0 {vdd - 0.1425}

xqf vcc mid lmid 0 npn13g2 nx=1
xrf lmid 0 0 rppd w=0.6u l=7.35u
xmaster p_n p lmid lmid m m_n vcc 0 vbias vdd_cmos cml_latch_m
xslave m m_n lmid lmid p p_n vcc 0 vbias vdd_cmos cml_latch_m
xload p p_n s s_n vcc 0 vbias vdd_cmos cml_div2_m

.nodeset v(p)={vdd - 0.285} v(p_n)={vdd} v(m)={vdd} v(m_n)={vdd - 0.285}

.control
set noaskquit
set num_threads=1

* the same window and count as the self-oscillation run
tran 0.5p 3n 1n
let high = v(p) - v(p_n) gt 0
let count = length(high)
let edges = high[1,count - 1] - high[0,count - 2]
let rises = mean(edges gt 0) * (count - 1)
if rises < 3
  echo error: the loop of two latches did not oscillate
else
  set last = "$&rises"
  let v_p = v(p) - v(p_n)
  meas tran first when v_p=0 rise=1
  meas tran final when v_p=0 rise=$last
  let ring_self_ghz = (rises - 1) / (final - first) / 1e9
  print ring_self_ghz
end
.endc

.end
