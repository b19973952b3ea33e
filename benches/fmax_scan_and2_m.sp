* fmax_scan_and2_m: fmax of cml_and2_m's lower input by a plain scan with a sine input, a second simulation for fmax_ghz

* The chain of the cml_and2_m fmax bench, with B fed by a 285 mV sine from 10 GHz up in 1 GHz steps
* (90 at most). fmax_scan_ghz is the last frequency at which v(y) still swings 200 mV.

.param fin = 10g

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vhold lh 0 {vdd - vbe}
vhold_n lh_n 0 {vdd - vbe - 0.285}
va a 0 {vdd}
va_n a_n 0 {vdd - 0.285}

vb b 0 sin({vdd - 0.1425} 0.1425 {fin})
vb_n b_n 0 sin({vdd - 0.1425} -0.1425 {fin})

xdrv_b b b_n db db_n vcc 0 vbias vdd_cmos cml_buf_m
xqf vcc db lb 0 npn13g2 nx=1
xqf_n vcc db_n lb_n 0 npn13g2 nx=1
xrf lb 0 0 rppd w=0.5u l=6.1u
xrf_n lb_n 0 0 rppd w=0.5u l=6.1u
xdut a a_n lb lb_n y y_n vcc 0 vbias vdd_cmos cml_and2_m
xload y y_n lh lh_n z z_n vcc 0 vbias vdd_cmos cml_and2_m

.nodeset v(db)={vdd - 0.1425} v(db_n)={vdd - 0.1425} v(y)={vdd - 0.1425} v(y_n)={vdd - 0.1425}

.control
set noaskquit
set num_threads=1
set f_pass = 0
set f_try = 10e9
set going = 1
repeat 90
  if $going = 1
    let t_step = 1 / (50 * $f_try)
    set t_step = "$&t_step"
    let t_from = 8 / $f_try
    set t_from = "$&t_from"
    let t_stop = 12 / $f_try
    set t_stop = "$&t_stop"
    alterparam fin = $f_try
    reset
    tran $t_step $t_stop
    meas tran top max v(y) from=$t_from to=$t_stop
    meas tran bottom min v(y) from=$t_from to=$t_stop
    if top - bottom >= 0.2
      set f_pass = $f_try
      let f_next = $f_try + 1e9
      set f_try = "$&f_next"
    else
      set going = 0
    end
  end
end
* a gate that fails at the first step has no figure, and the error line voids the run
if $f_pass = 0
  echo error: no step from 10 GHz up gave 200 mV
else
  let fmax_scan_ghz = $f_pass / 1e9
  print fmax_scan_ghz
end
.endc

.end
