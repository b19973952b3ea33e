* cml_buf: static output levels, tail current and emitter current of one buffer in a chain of three

* The driver's inputs come from ideal sources at L1, and xdut alone draws from vee_dut.
* Each state is one operating point: high = 0 holds A low, high = 1 holds A high.

.param high = 0

vcc vcc 0 {vdd}
vee_dut vee_dut 0 0
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
va a 0 {vdd - 0.285 * (1 - high)}
va_n a_n 0 {vdd - 0.285 * high}

xdrv a a_n b b_n vcc 0 vbias vdd_cmos @cell@
xdut b b_n y y_n vcc vee_dut vbias vdd_cmos @cell@
xload y y_n z z_n vcc 0 vbias vdd_cmos @cell@

.nodeset v(b)={vdd - 0.285 * (1 - high)} v(b_n)={vdd - 0.285 * high}
.nodeset v(y)={vdd - 0.285 * (1 - high)} v(y_n)={vdd - 0.285 * high}
.nodeset v(xdrv.tail)={vdd - 1.1} v(xdut.tail)={vdd - 1.1} v(xload.tail)={vdd - 1.1}

.control
set noaskquit
set num_threads=1

* A low; each op starts a new plot, so the levels are kept in shell variables
op
let level = v(y)
set y_low = "$&level"
let level = v(y_n)
set yn_high = "$&level"
let tail_ma = 1000 * i(vee_dut)
print tail_ma
let emitter_ma = -1000 * @q.xdut.xq2.qnpn13g2[ie] / @nx@
print emitter_ma
* current for each um of rppd width: the tail current bounds the conducting load's
let width = @load_w@
if @tail_w@ < @load_w@
  let width = @tail_w@
end
let rppd_ma_per_um = tail_ma / width
print rppd_ma_per_um

* A high
alterparam high = 1
reset
op
let emitter_ma = -1000 * @q.xdut.xq1.qnpn13g2[ie] / @nx@
print emitter_ma

* each output is judged on its own
let swing_mv = 1000 * (v(y) - $y_low)
print swing_mv
let swing_mv = 1000 * ($yn_high - v(y_n))
print swing_mv
.endc

.end
