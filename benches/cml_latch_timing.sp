* cml_latch_timing: clock-to-Q delay at a fan-out of one and at the standard load, and power

* Two chains share the input sources. In each, D comes from a cml_buf of the same version and CK from
* another through an emitter follower (Nx 1, rppd pull-down). In the first, xdut drives the data pair
* of an identical latch held open and alone draws from vcc_dut and vee_dut. In the second, xdut3
* drives the standard load: the inputs of three cml_buf_m, whose outputs are left open, and 10 fF from
* each output to VEE.
* CK starts high with D low, so Q starts low. CK falls at 0.2 ns and D rises at
* 0.3 ns, so Q rises when CK rises at 0.5 ns. CK falls at 0.9 ns, D falls at 1.0 ns, and Q falls when
* CK rises again at 1.3 ns. Each edge of the sources takes 20 ps.

vcc vcc 0 {vdd}
vcc_dut vcc_dut 0 {vdd}
vee_dut vee_dut 0 0
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vopen lo 0 {vdd - vbe}
vopen_n lo_n 0 {vdd - vbe - 0.285}

vd d 0 pwl(0 {vdd - 0.285} 0.3n {vdd - 0.285} 0.32n {vdd} 1.0n {vdd} 1.02n {vdd - 0.285})
vd_n d_n 0 pwl(0 {vdd} 0.3n {vdd} 0.32n {vdd - 0.285} 1.0n {vdd - 0.285} 1.02n {vdd})
vc c 0 pwl(0 {vdd} 0.2n {vdd} 0.22n {vdd - 0.285} 0.5n {vdd - 0.285} 0.52n {vdd} 0.9n {vdd} 0.92n {vdd - 0.285} 1.3n {vdd - 0.285} 1.32n {vdd})
vc_n c_n 0 pwl(0 {vdd - 0.285} 0.2n {vdd - 0.285} 0.22n {vdd} 0.5n {vdd} 0.52n {vdd - 0.285} 0.9n {vdd - 0.285} 0.92n {vdd} 1.3n {vdd} 1.32n {vdd - 0.285})

* fan-out of one
xdrv_d d d_n dd dd_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdrv_c c c_n dc dc_n vcc 0 vbias vdd_cmos cml_buf_@version@
xqf vcc dc lc 0 npn13g2 nx=1
xqf_n vcc dc_n lc_n 0 npn13g2 nx=1
xrf lc 0 0 rppd w=0.5u l=6.1u
xrf_n lc_n 0 0 rppd w=0.5u l=6.1u
xdut dd dd_n lc lc_n q q_n vcc_dut vee_dut vbias vdd_cmos @cell@
xload q q_n lo lo_n z z_n vcc 0 vbias vdd_cmos @cell@

* standard load
xdrv_d3 d d_n dd3 dd3_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdrv_c3 c c_n dc3 dc3_n vcc 0 vbias vdd_cmos cml_buf_@version@
xqf3 vcc dc3 lc3 0 npn13g2 nx=1
xqf3_n vcc dc3_n lc3_n 0 npn13g2 nx=1
xrf3 lc3 0 0 rppd w=0.5u l=6.1u
xrf3_n lc3_n 0 0 rppd w=0.5u l=6.1u
xdut3 dd3 dd3_n lc3 lc3_n q3 q3_n vcc 0 vbias vdd_cmos @cell@
xfan1 q3 q3_n f1 f1_n vcc 0 vbias vdd_cmos cml_buf_m
xfan2 q3 q3_n f2 f2_n vcc 0 vbias vdd_cmos cml_buf_m
xfan3 q3 q3_n f3 f3_n vcc 0 vbias vdd_cmos cml_buf_m
cfan q3 0 10f
cfan_n q3_n 0 10f

* first guess for the operating point: D low, CK high
.nodeset v(dd)={vdd - 0.285} v(dd_n)={vdd} v(q)={vdd - 0.285} v(q_n)={vdd} v(z)={vdd - 0.285} v(z_n)={vdd}
.nodeset v(dd3)={vdd - 0.285} v(dd3_n)={vdd} v(q3)={vdd - 0.285} v(q3_n)={vdd}

.control
set noaskquit
set num_threads=1

* a largest step of 1 ps moved the delays of cml_latch_m by 0.01 ps at tt and shortens the run
tran 0.5p 1.8n 0 1p
meas tran i_vcc avg i(vcc_dut) from=0.4n to=1.6n
meas tran v_supply find v(vcc_dut) at=1.2n
let v_c = v(lc) - v(lc_n)
let v_q = v(q) - v(q_n)
meas tran clock_rise trig v_c val=0 rise=1 targ v_q val=0 rise=1
meas tran clock_fall trig v_c val=0 rise=2 targ v_q val=0 fall=1
let v_c3 = v(lc3) - v(lc3_n)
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
.endc

.end
