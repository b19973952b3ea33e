* cml_and2_timing: delay from the upper and from the lower input at a fan-out of one and at the standard load, and power

* Two chains share the input sources. In the first, xdut drives an identical gate and alone draws from
* vcc_dut and vee_dut. In the second, xdut3 drives the standard load: the inputs of three cml_buf_m,
* whose outputs are left open, and 10 fF from each output to VEE. In each chain A comes from a cml_buf
* of the same version and B from another through an emitter follower (Nx 1, rppd pull-down). The load
* gate's B pair is held high at L2.
* A rises at 0.2 ns, falls at 0.6 ns and rises at 1.0 ns with B high; B falls at 1.4 ns and rises at
* 1.8 ns with A high. Each edge of the sources takes 20 ps.

vcc vcc 0 {vdd}
vcc_dut vcc_dut 0 {vdd}
vee_dut vee_dut 0 0
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vhold lh 0 {vdd - vbe}
vhold_n lh_n 0 {vdd - vbe - 0.285}

va a 0 pwl(0 {vdd - 0.285} 0.2n {vdd - 0.285} 0.22n {vdd} 0.6n {vdd} 0.62n {vdd - 0.285} 1.0n {vdd - 0.285} 1.02n {vdd})
va_n a_n 0 pwl(0 {vdd} 0.2n {vdd} 0.22n {vdd - 0.285} 0.6n {vdd - 0.285} 0.62n {vdd} 1.0n {vdd} 1.02n {vdd - 0.285})
vb b 0 pwl(0 {vdd} 1.4n {vdd} 1.42n {vdd - 0.285} 1.8n {vdd - 0.285} 1.82n {vdd})
vb_n b_n 0 pwl(0 {vdd - 0.285} 1.4n {vdd - 0.285} 1.42n {vdd} 1.8n {vdd} 1.82n {vdd - 0.285})

* fan-out of one
xdrv_a a a_n da da_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdrv_b b b_n db db_n vcc 0 vbias vdd_cmos cml_buf_@version@
xqf vcc db lb 0 npn13g2 nx=1
xqf_n vcc db_n lb_n 0 npn13g2 nx=1
xrf lb 0 0 rppd w=0.5u l=6.1u
xrf_n lb_n 0 0 rppd w=0.5u l=6.1u
xdut da da_n lb lb_n y y_n vcc_dut vee_dut vbias vdd_cmos @cell@
xload y y_n lh lh_n z z_n vcc 0 vbias vdd_cmos @cell@

* standard load
xdrv_a3 a a_n da3 da3_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdrv_b3 b b_n db3 db3_n vcc 0 vbias vdd_cmos cml_buf_@version@
xqf3 vcc db3 lb3 0 npn13g2 nx=1
xqf3_n vcc db3_n lb3_n 0 npn13g2 nx=1
xrf3 lb3 0 0 rppd w=0.5u l=6.1u
xrf3_n lb3_n 0 0 rppd w=0.5u l=6.1u
xdut3 da3 da3_n lb3 lb3_n y3 y3_n vcc 0 vbias vdd_cmos @cell@
xfan1 y3 y3_n f1 f1_n vcc 0 vbias vdd_cmos cml_buf_m
xfan2 y3 y3_n f2 f2_n vcc 0 vbias vdd_cmos cml_buf_m
xfan3 y3 y3_n f3 f3_n vcc 0 vbias vdd_cmos cml_buf_m
cfan y3 0 10f
cfan_n y3_n 0 10f

* first guess for the operating point: A low, B high
.nodeset v(da)={vdd - 0.285} v(da_n)={vdd} v(y)={vdd - 0.285} v(y_n)={vdd}
.nodeset v(da3)={vdd - 0.285} v(da3_n)={vdd} v(y3)={vdd - 0.285} v(y3_n)={vdd}

.control
set noaskquit
set num_threads=1

tran 0.5p 2.2n
meas tran i_vcc avg i(vcc_dut) from=0.1n to=2.1n
meas tran v_supply find v(vcc_dut) at=1n
let v_a = v(da) - v(da_n)
let v_b = v(lb) - v(lb_n)
let v_f = v(db) - v(db_n)
let v_out = v(y) - v(y_n)
meas tran upper_rise trig v_a val=0 rise=1 targ v_out val=0 rise=1
meas tran upper_fall trig v_a val=0 fall=1 targ v_out val=0 fall=1
meas tran lower_fall trig v_b val=0 fall=1 targ v_out val=0 fall=1 td=1.3n
meas tran lower_rise trig v_b val=0 rise=1 targ v_out val=0 rise=1 td=1.7n
meas tran follower_fall trig v_f val=0 fall=1 targ v_b val=0 fall=1
meas tran follower_rise trig v_f val=0 rise=1 targ v_b val=0 rise=1
let v_a3 = v(da3) - v(da3_n)
let v_b3 = v(lb3) - v(lb3_n)
let v_out3 = v(y3) - v(y3_n)
meas tran fo3_upper_rise trig v_a3 val=0 rise=1 targ v_out3 val=0 rise=1
meas tran fo3_upper_fall trig v_a3 val=0 fall=1 targ v_out3 val=0 fall=1
meas tran fo3_lower_fall trig v_b3 val=0 fall=1 targ v_out3 val=0 fall=1 td=1.3n
meas tran fo3_lower_rise trig v_b3 val=0 rise=1 targ v_out3 val=0 rise=1 td=1.7n

let power_mw = -1000 * v_supply * i_vcc
print power_mw

* each delay is printed per edge, then as the slower edge
let upper_rise_ps = 1e12 * upper_rise
print upper_rise_ps
let upper_fall_ps = 1e12 * upper_fall
print upper_fall_ps
let delay_upper_ps = upper_rise_ps
if upper_fall > upper_rise
  let delay_upper_ps = upper_fall_ps
end
print delay_upper_ps
let lower_rise_ps = 1e12 * lower_rise
print lower_rise_ps
let lower_fall_ps = 1e12 * lower_fall
print lower_fall_ps
let delay_lower_ps = lower_rise_ps
if lower_fall > lower_rise
  let delay_lower_ps = lower_fall_ps
end
print delay_lower_ps
let fo3_upper_rise_ps = 1e12 * fo3_upper_rise
print fo3_upper_rise_ps
let fo3_upper_fall_ps = 1e12 * fo3_upper_fall
print fo3_upper_fall_ps
let delay_fo3_upper_ps = fo3_upper_rise_ps
if fo3_upper_fall > fo3_upper_rise
  let delay_fo3_upper_ps = fo3_upper_fall_ps
end
print delay_fo3_upper_ps
let fo3_lower_rise_ps = 1e12 * fo3_lower_rise
print fo3_lower_rise_ps
let fo3_lower_fall_ps = 1e12 * fo3_lower_fall
print fo3_lower_fall_ps
let delay_fo3_lower_ps = fo3_lower_rise_ps
if fo3_lower_fall > fo3_lower_rise
  let delay_fo3_lower_ps = fo3_lower_fall_ps
end
print delay_fo3_lower_ps
let follower_ps = 1e12 * follower_rise
if follower_fall > follower_rise
  let follower_ps = 1e12 * follower_fall
end
print follower_ps
.endc

.end
