* cml_div2_fmax: highest input frequency at which cml_div2 still divides by two with 200 mV of swing

* CK comes from a cml_buf of the same version at L1, and xdut drives the clock input of an identical
* divider. Above 12.5 GHz the input edges shrink to a quarter period, so one source serves the whole
* search.

.param fin = 1g
.param edge = {min(20p, 0.25 / fin)}

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vc c 0 pulse({vdd - 0.285} {vdd} {0.25 / fin} {edge} {edge} {0.5 / fin - edge} {1 / fin})
vc_n c_n 0 pulse({vdd} {vdd - 0.285} {0.25 / fin} {edge} {edge} {0.5 / fin - edge} {1 / fin})

xdrv c c_n ck ck_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdut ck ck_n q q_n vcc 0 vbias vdd_cmos @cell@
xload q q_n z z_n vcc 0 vbias vdd_cmos @cell@

.nodeset v(ck)={vdd - 0.285} v(ck_n)={vdd} v(q)={vdd - 0.285} v(q_n)={vdd} v(xdut.m)={vdd} v(xdut.m_n)={vdd - 0.285}

.control
set noaskquit
set num_threads=1

* Six halvings of the ratio between 8 and 64 GHz. Each try settles for 8 input periods or 1.5 ns,
* whichever is longer, because near its limit the divider takes about 1 ns to lock, and then keeps
* 12 periods, in which a divider by two has exactly twice as many rising clock crossings as rising
* output crossings, give or take one at the window's ends, and v(q) must swing 200 mV. Each tran
* starts a new plot, so the search keeps its numbers in shell variables.
set f_low = 8e9
set f_high = 64e9
set passed = 0
repeat 6
  let f_mid = sqrt($f_low * $f_high)
  set f_try = "$&f_mid"
  let t_step = 1 / (50 * f_mid)
  set t_step = "$&t_step"
  let t_from = max(1.5e-9, 8 / f_mid)
  set t_from = "$&t_from"
  let t_stop = t_from + 12 / f_mid
  set t_stop = "$&t_stop"
  alterparam fin = $f_try
  reset
  tran $t_step $t_stop $t_from
  let high = v(ck) - v(ck_n) gt 0
  let count = length(high)
  let edges = high[1,count - 1] - high[0,count - 2]
  let clock_rises = mean(edges gt 0) * (count - 1)
  let high = v(q) - v(q_n) gt 0
  let edges = high[1,count - 1] - high[0,count - 2]
  let output_rises = mean(edges gt 0) * (count - 1)
  let swing = vecmax(v(q)) - vecmin(v(q))
  if abs(clock_rises - 2 * output_rises) <= 1 & swing >= 0.2
    set f_low = $f_try
    set passed = 1
  else
    set f_high = $f_try
  end
end
* a divider that fails at every try has no toggle rate, and the error line voids the run
if $passed = 0
  echo error: no input frequency from 4 GHz up was divided by two with 200 mV
else
  let toggle_ghz = $f_low / 1e9
  print toggle_ghz
end

.endc

.end
