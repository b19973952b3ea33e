* toggle_scan_div2_m: toggle rate of cml_div2_m by a plain scan with a sine input, a second simulation for toggle_ghz

* The chain of the cml_div2_m toggle search, with its driver fed by a 285 mV sine from 20 GHz up in
* 1 GHz steps (60 at most). Each step is judged as in the search: over 12 input periods after 8
* periods or 1.5 ns, twice as many rising clock crossings as rising output crossings, give or take
* one, and 200 mV on v(q).
* toggle_scan_ghz is the last frequency that passes.

.param fin = 20g

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vc c 0 sin({vdd - 0.1425} 0.1425 {fin})
vc_n c_n 0 sin({vdd - 0.1425} -0.1425 {fin})

xdrv c c_n ck ck_n vcc 0 vbias vdd_cmos cml_buf_m
xdut ck ck_n q q_n vcc 0 vbias vdd_cmos cml_div2_m
xload q q_n z z_n vcc 0 vbias vdd_cmos cml_div2_m

.nodeset v(ck)={vdd - 0.1425} v(ck_n)={vdd - 0.1425} v(q)={vdd - 0.285} v(q_n)={vdd} v(xdut.m)={vdd} v(xdut.m_n)={vdd - 0.285}

.control
set noaskquit
set num_threads=1
set f_pass = 0
set f_try = 20e9
set going = 1
repeat 60
  if $going = 1
    let t_step = 1 / (50 * $f_try)
    set t_step = "$&t_step"
    let t_from = max(1.5e-9, 8 / $f_try)
    set t_from = "$&t_from"
    let t_stop = t_from + 12 / $f_try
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
      set f_pass = $f_try
      let f_next = $f_try + 1e9
      set f_try = "$&f_next"
    else
      set going = 0
    end
  end
end
* a divider that fails at the first step has no figure, and the error line voids the run
if $f_pass = 0
  echo error: no step from 20 GHz up was divided by two with 200 mV
else
  let toggle_scan_ghz = $f_pass / 1e9
  print toggle_scan_ghz
end
.endc

.end
