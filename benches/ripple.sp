* ripple: supply current ripple of the chain cml_buf_m, cml_div2_m, cml_div2_m dividing a 5 GHz input

* The chain is the abutted cell cml_div2_chain, extracted with its rails, fed from vcc alone. The buffer
* takes a 5 GHz pulse train at L1 with 20 ps edges and drives the first divider, whose output drives
* the second. The second divider drives the clock input of a cml_div2_m supplied apart, the load that
* a divider of the prescaler sees. No supply filter is drawn, so the current at the VCC pin is the
* current of the trees and followers.
* A second chain of the same three cells, each extracted on its own and fed from vcc_parts, runs beside
* it as a second simulation of the figure.
* After 3.2 ns the window holds four whole periods of the last output (0.8 ns each), and the run keeps
* the simulator's own time points with a largest step of 1 ps. The figure is the peak-to-peak of the
* VCC current over its mean in that window.

vcc vcc 0 {vdd}
vcc_parts vcc_parts 0 {vdd}
vcc_load vcc_load 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
va a 0 pulse({vdd - 0.285} {vdd} 0.1n 20p 20p 80p 200p)
va_n a_n 0 pulse({vdd} {vdd - 0.285} 0.1n 20p 20p 80p 200p)

xchain a a_n y y_n y y_n q2 q2_n q2 q2_n q3 q3_n vcc 0 vbias vdd_cmos cml_div2_chain
xload q3 q3_n z z_n vcc_load 0 vbias vdd_cmos cml_div2_m

xbuf a a_n py py_n vcc_parts 0 vbias vdd_cmos cml_buf_m
xdiv2 py py_n pq2 pq2_n vcc_parts 0 vbias vdd_cmos cml_div2_m
xdiv3 pq2 pq2_n pq3 pq3_n vcc_parts 0 vbias vdd_cmos cml_div2_m
xpload pq3 pq3_n pz pz_n vcc_load 0 vbias vdd_cmos cml_div2_m

.nodeset v(y)={vdd - 0.285} v(y_n)={vdd} v(q2)={vdd - 0.285} v(q2_n)={vdd} v(q3)={vdd - 0.285} v(q3_n)={vdd}
.nodeset v(py)={vdd - 0.285} v(py_n)={vdd} v(pq2)={vdd - 0.285} v(pq2_n)={vdd} v(pq3)={vdd - 0.285} v(pq3_n)={vdd}

.control
set noaskquit
set num_threads=1

tran 1p 6.4n 3.2n 1p

* each chain must divide by four in the window: 16 input periods, 8 of Q2 and 4 of Q3
foreach output q2 q3 pq2 pq3
  let high = v($output) - v({$output}_n) gt 0
  let count = length(high)
  let edges = high[1,count - 1] - high[0,count - 2]
  let rises = mean(edges gt 0) * (count - 1)
  print rises
  let expected = 8
  if '$output' eq 'q3' | '$output' eq 'pq3'
    let expected = 4
  end
  if abs(rises - expected) > 1
    echo error: $output rose $&rises times in the window against $&expected
  end
end

meas tran icc_mean avg i(vcc) from=3.2n to=6.4n
meas tran icc_top max i(vcc) from=3.2n to=6.4n
meas tran icc_bottom min i(vcc) from=3.2n to=6.4n
let icc_ma = -1000 * icc_mean
print icc_ma
let icc_pp_pct = 100 * (icc_top - icc_bottom) / abs(icc_mean)
print icc_pp_pct

meas tran parts_mean avg i(vcc_parts) from=3.2n to=6.4n
meas tran parts_top max i(vcc_parts) from=3.2n to=6.4n
meas tran parts_bottom min i(vcc_parts) from=3.2n to=6.4n
let icc_parts_pp_pct = 100 * (parts_top - parts_bottom) / abs(parts_mean)
print icc_parts_pp_pct
.endc

.end
