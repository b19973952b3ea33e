* fmax_scan_m: fmax of cml_buf_m by a plain scan with a sine input, a second simulation for fmax_ghz

* The chain of the cml_buf_m bench, fed by a 285 mV sine from 10 GHz up in 1 GHz steps
* (90 at most). fmax_scan_ghz is the last frequency at which v(y) still swings 200 mV.

.param fin = 10g

vcc vcc 0 {vdd}
vcc_dut vcc_dut 0 {vdd}
vee_dut vee_dut 0 0
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}

va a 0 sin({vdd - 0.1425} 0.1425 {fin})
va_n a_n 0 sin({vdd - 0.1425} -0.1425 {fin})

xdrv a a_n b b_n vcc 0 vbias vdd_cmos cml_buf_m
xdut b b_n y y_n vcc_dut vee_dut vbias vdd_cmos cml_buf_m
xload y y_n z z_n vcc 0 vbias vdd_cmos cml_buf_m

.nodeset v(b)={vdd - 0.1425} v(b_n)={vdd - 0.1425} v(y)={vdd - 0.1425} v(y_n)={vdd - 0.1425}

.control
set noaskquit
set num_threads=1
set f_pass = 0
set f_try = 10e9
set going = 1
let count = 0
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
let fmax_scan_ghz = $f_pass / 1e9
print fmax_scan_ghz
.endc

.end
