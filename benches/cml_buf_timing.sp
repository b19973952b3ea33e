* cml_buf_timing: delay at a fan-out of one and at the standard load, fmax, power and transient swing of one buffer

* Two chains share the input. In the first, xdut drives an identical buffer and alone draws
* from vcc_dut and vee_dut. In the second, xdut3 drives the standard load: the inputs of three
* cml_buf_m, whose outputs are left open, and 10 fF from each output to VEE.
* Above 12.5 GHz the input edges shrink to a quarter period, so one source serves the fmax search.

.param fin = 500meg
.param edge = {min(20p, 0.25 / fin)}

vcc vcc 0 {vdd}
vcc_dut vcc_dut 0 {vdd}
vee_dut vee_dut 0 0
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}

va a 0 pulse({vdd - 0.285} {vdd} {0.25 / fin} {edge} {edge} {0.5 / fin - edge} {1 / fin})
va_n a_n 0 pulse({vdd} {vdd - 0.285} {0.25 / fin} {edge} {edge} {0.5 / fin - edge} {1 / fin})

xdrv a a_n b b_n vcc 0 vbias vdd_cmos @cell@
xdut b b_n y y_n vcc_dut vee_dut vbias vdd_cmos @cell@
xload y y_n z z_n vcc 0 vbias vdd_cmos @cell@

xdrv3 a a_n b3 b3_n vcc 0 vbias vdd_cmos @cell@
xdut3 b3 b3_n y3 y3_n vcc 0 vbias vdd_cmos @cell@
xfan1 y3 y3_n f1 f1_n vcc 0 vbias vdd_cmos cml_buf_m
xfan2 y3 y3_n f2 f2_n vcc 0 vbias vdd_cmos cml_buf_m
xfan3 y3 y3_n f3 f3_n vcc 0 vbias vdd_cmos cml_buf_m
cfan y3 0 10f
cfan_n y3_n 0 10f

* first guess for the operating point, input low
.nodeset v(b)={vdd - 0.285} v(b_n)={vdd} v(y)={vdd - 0.285} v(y_n)={vdd} v(z)={vdd - 0.285} v(z_n)={vdd}
.nodeset v(b3)={vdd - 0.285} v(b3_n)={vdd} v(y3)={vdd - 0.285} v(y3_n)={vdd}
.nodeset v(xdrv.tail)={vdd - 1.1} v(xdut.tail)={vdd - 1.1} v(xload.tail)={vdd - 1.1}
.nodeset v(xdrv3.tail)={vdd - 1.1} v(xdut3.tail)={vdd - 1.1}

.control
set noaskquit
set num_threads=1

* At 500 MHz the input is high from 0.5 to 1.5 ns, then low until 2.5 ns.
tran 0.5p 2.6n
meas tran y_high find v(y) at=1.4n
meas tran y_low find v(y) at=2.4n
meas tran yn_high find v(y_n) at=2.4n
meas tran yn_low find v(y_n) at=1.4n
meas tran i_vcc avg i(vcc_dut) from=0.5n to=2.5n
meas tran v_supply find v(vcc_dut) at=1n
let v_in = v(b) - v(b_n)
let v_out = v(y) - v(y_n)
meas tran delay_rise trig v_in val=0 rise=1 targ v_out val=0 rise=1
meas tran delay_fall trig v_in val=0 fall=1 targ v_out val=0 fall=1
let v_in3 = v(b3) - v(b3_n)
let v_out3 = v(y3) - v(y3_n)
meas tran fo3_rise trig v_in3 val=0 rise=1 targ v_out3 val=0 rise=1
meas tran fo3_fall trig v_in3 val=0 fall=1 targ v_out3 val=0 fall=1

let swing_tran_mv = 1000 * (y_high - y_low)
print swing_tran_mv
let swing_tran_mv = 1000 * (yn_high - yn_low)
print swing_tran_mv
let power_mw = -1000 * v_supply * i_vcc
print power_mw
let delay_rise_ps = 1e12 * delay_rise
print delay_rise_ps
let delay_fall_ps = 1e12 * delay_fall
print delay_fall_ps
let delay_ps = 1e12 * delay_rise
if delay_fall > delay_rise
  let delay_ps = 1e12 * delay_fall
end
print delay_ps
let delay_fo3_rise_ps = 1e12 * fo3_rise
print delay_fo3_rise_ps
let delay_fo3_fall_ps = 1e12 * fo3_fall
print delay_fo3_fall_ps
let delay_fo3_ps = 1e12 * fo3_rise
if fo3_fall > fo3_rise
  let delay_fo3_ps = 1e12 * fo3_fall
end
print delay_fo3_ps

* fmax: the highest input frequency at which v(y) still swings 200 mV peak to peak,
* by nine halvings of the ratio between 1 and 128 GHz, over periods 8 to 12 of each run.
* Each tran starts a new plot, so the search keeps its numbers in shell variables.
set f_low = 1e9
set f_high = 128e9
repeat 9
  let f_mid = sqrt($f_low * $f_high)
  set f_try = "$&f_mid"
  let t_step = 1 / (50 * f_mid)
  set t_step = "$&t_step"
  let t_from = 8 / f_mid
  set t_from = "$&t_from"
  let t_stop = 12 / f_mid
  set t_stop = "$&t_stop"
  alterparam fin = $f_try
  reset
  tran $t_step $t_stop
  meas tran top max v(y) from=$t_from to=$t_stop
  meas tran bottom min v(y) from=$t_from to=$t_stop
  if top - bottom >= 0.2
    set f_low = $f_try
  else
    set f_high = $f_try
  end
end
let fmax_ghz = $f_low / 1e9
print fmax_ghz
.endc

.end
