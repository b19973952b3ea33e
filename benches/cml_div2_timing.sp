* cml_div2_timing: clock-to-Q delay at a fan-out of one and at the standard load, power, and self-oscillation

* Two chains share the input source. In each, CK comes from a cml_buf of the same version at L1. In
* the first, xdut drives the clock input of an identical divider and alone draws from vcc_dut and
* vee_dut. In the second, xdut3 drives the standard load: the inputs of three cml_buf_m, whose outputs
* are left open, and 10 fF from each output to VEE.
* CK starts low. A divider held that way has two states and an unstable point between them, where
* the operating point can settle, so * into Q_N until 0.1 ns and let go by 0.2 ns. Each divider then starts from the power-up state of the
* logic check, Q low and the master open to Q_N. CK rises at 0.3, 1.1 and 1.9 ns, so Q rises after
* the first edge and falls after the second. Each edge of the source takes 20 ps.
* A third divider, xfree, has both clock inputs held at the middle of the L1 swing, so both latches
* stay half open and the loop oscillates on its own. It drives the clock input of an identical
* divider, as xdut does.

vcc vcc 0 {vdd}
vcc_dut vcc_dut 0 {vdd}
vee_dut vee_dut 0 0
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}

vc c 0 pulse({vdd - 0.285} {vdd} 0.3n 20p 20p 0.38n 0.8n)
vc_n c_n 0 pulse({vdd} {vdd - 0.285} 0.3n 20p 20p 0.38n 0.8n)

* fan-out of one
xdrv c c_n ck ck_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdut ck ck_n q q_n vcc_dut vee_dut vbias vdd_cmos @cell@
xload q q_n z z_n vcc 0 vbias vdd_cmos @cell@

* free-running
vmid mid 0 {vdd - 0.1425}
xfree mid mid p p_n vcc 0 vbias vdd_cmos @cell@
xfree_load p p_n s s_n vcc 0 vbias vdd_cmos @cell@

* standard load
xdrv3 c c_n ck3 ck3_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdut3 ck3 ck3_n q3 q3_n vcc 0 vbias vdd_cmos @cell@
xfan1 q3 q3_n f1 f1_n vcc 0 vbias vdd_cmos cml_buf_m
xfan2 q3 q3_n f2 f2_n vcc 0 vbias vdd_cmos cml_buf_m
xfan3 q3 q3_n f3 f3_n vcc 0 vbias vdd_cmos cml_buf_m
cfan q3 0 10f
cfan_n q3_n 0 10f

.nodeset v(ck)={vdd - 0.285} v(ck_n)={vdd}
.ic v(q)={vdd - 0.285} v(q_n)={vdd} v(xdut.m)={vdd} v(xdut.m_n)={vdd - 0.285}
.nodeset v(p)={vdd - 0.285} v(p_n)={vdd} v(xfree.m)={vdd} v(xfree.m_n)={vdd - 0.285}
.nodeset v(ck3)={vdd - 0.285} v(ck3_n)={vdd}
.ic v(q3)={vdd - 0.285} v(q3_n)={vdd} v(xdut3.m)={vdd} v(xdut3.m_n)={vdd - 0.285}

.control
set noaskquit
set num_threads=1

* a largest step of 1 ps moved the delays of cml_div2_m by under 0.01 ps and took half the time
tran 0.5p 3n 0 1p
* one whole period of Q, from just before the first clock edge
meas tran i_vcc avg i(vcc_dut) from=0.25n to=1.85n
meas tran v_supply find v(vcc_dut) at=1n
let v_c = v(ck) - v(ck_n)
let v_q = v(q) - v(q_n)
meas tran clock_rise trig v_c val=0 rise=1 targ v_q val=0 rise=1
meas tran clock_fall trig v_c val=0 rise=2 targ v_q val=0 fall=1
let v_c3 = v(ck3) - v(ck3_n)
let v_q3 = v(q3) - v(q3_n)
meas tran fo3_clock_rise trig v_c3 val=0 rise=1 targ v_q3 val=0 rise=1
meas tran fo3_clock_fall trig v_c3 val=0 rise=2 targ v_q3 val=0 fall=1

let power_mw = -1000 * v_supply * i_vcc
print power_mw

* each delay is printed per edge of Q, then as the slower edge
let delay_rise_ps = 1e12 * clock_rise
print delay_rise_ps
let delay_fall_ps = 1e12 * clock_fall
print delay_fall_ps
let delay_ps = delay_rise_ps
if clock_fall > clock_rise
  let delay_ps = delay_fall_ps
end
print delay_ps
let delay_fo3_rise_ps = 1e12 * fo3_clock_rise
print delay_fo3_rise_ps
let delay_fo3_fall_ps = 1e12 * fo3_clock_fall
print delay_fo3_fall_ps
let delay_fo3_ps = delay_fo3_rise_ps
if fo3_clock_fall > fo3_clock_rise
  let delay_fo3_ps = delay_fo3_fall_ps
end
print delay_fo3_ps

* self-oscillation from the first to the last rising crossing of its output over the last 2 ns
let high = v(p) - v(p_n) gt 0
let count = length(high)
let edges = high[1,count - 1] - high[0,count - 2]
let late = time gt 1e-9
let rises = mean((edges gt 0) * late[1,count - 1]) * (count - 1)
if rises < 3
  echo error: the divider with its clock held at mid-swing did not oscillate
else
  set last = "$&rises"
  let v_p = v(p) - v(p_n)
  meas tran first when v_p=0 rise=1 from=1n
  meas tran final when v_p=0 rise=$last from=1n
  let self_ghz = (rises - 1) / (final - first) / 1e9
  print self_ghz
end
.endc

.end
