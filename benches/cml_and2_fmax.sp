* cml_and2_fmax: highest frequency on the lower input at which cml_and2 still swings 200 mV at a fan-out of one

* B toggles through a cml_buf of the same version and an emitter follower (Nx 1, rppd pull-down), with
* A held high at L1. xdut drives an identical gate whose B pair is held high at L2. Above 12.5 GHz the
* input edges shrink to a quarter period, so one source serves the whole search.

.param fin = 1g
.param edge = {min(20p, 0.25 / fin)}

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vhold lh 0 {vdd - vbe}
vhold_n lh_n 0 {vdd - vbe - 0.285}
va a 0 {vdd}
va_n a_n 0 {vdd - 0.285}

vb b 0 pulse({vdd - 0.285} {vdd} {0.25 / fin} {edge} {edge} {0.5 / fin - edge} {1 / fin})
vb_n b_n 0 pulse({vdd} {vdd - 0.285} {0.25 / fin} {edge} {edge} {0.5 / fin - edge} {1 / fin})

xdrv_b b b_n db db_n vcc 0 vbias vdd_cmos cml_buf_@version@
xqf vcc db lb 0 npn13g2 nx=1
xqf_n vcc db_n lb_n 0 npn13g2 nx=1
xrf lb 0 0 rppd w=0.5u l=6.1u
xrf_n lb_n 0 0 rppd w=0.5u l=6.1u
xdut a a_n lb lb_n y y_n vcc 0 vbias vdd_cmos @cell@
xload y y_n lh lh_n z z_n vcc 0 vbias vdd_cmos @cell@

.nodeset v(db)={vdd - 0.285} v(db_n)={vdd} v(y)={vdd - 0.285} v(y_n)={vdd}

.control
set noaskquit
set num_threads=1

* eight halvings of the ratio between 2 and 128 GHz, each judged over periods 8 to 12 of its run;
* each tran starts a new plot, so the search keeps its numbers in shell variables
set f_low = 2e9
set f_high = 128e9
set passed = 0
repeat 8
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
    set passed = 1
  else
    set f_high = $f_try
  end
end
* a gate that never swings 200 mV has no fmax, and the error line voids the run
if $passed = 0
  echo error: no frequency from 2 GHz up gave 200 mV
else
  let fmax_ghz = $f_low / 1e9
  print fmax_ghz
end
.endc

.end
