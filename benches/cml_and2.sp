* cml_and2: static output levels, tail current and emitter current of one gate between drivers and a load

* A comes from a cml_buf of the same version at L1. B comes from another through an emitter follower
* (Nx 1, rppd pull-down, about 0.5 mA at tt), so the lower pair sees an L2 level of the run's own models,
* temperature and VCC. xdut alone draws from vee_dut. Each input state is one operating point, with
* ha and hb holding A and B high (1) or low (0).

.param ha = 1 hb = 1

vcc vcc 0 {vdd}
vee_dut vee_dut 0 0
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
va a 0 {vdd - 0.285 * (1 - ha)}
va_n a_n 0 {vdd - 0.285 * ha}
vb b 0 {vdd - 0.285 * (1 - hb)}
vb_n b_n 0 {vdd - 0.285 * hb}

xdrv_a a a_n da da_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdrv_b b b_n db db_n vcc 0 vbias vdd_cmos cml_buf_@version@
xqf vcc db lb 0 npn13g2 nx=1
xqf_n vcc db_n lb_n 0 npn13g2 nx=1
xrf lb 0 0 rppd w=0.5u l=6.1u
xrf_n lb_n 0 0 rppd w=0.5u l=6.1u
xdut da da_n lb lb_n y y_n vcc vee_dut vbias vdd_cmos @cell@
xload y y_n lb lb_n z z_n vcc 0 vbias vdd_cmos @cell@

* a first guess of every node in each state; the idle upper node or cascode sits about 0.5 V below VCC
.nodeset v(da)={vdd - 0.285 * (1 - ha)} v(da_n)={vdd - 0.285 * ha}
.nodeset v(db)={vdd - 0.285 * (1 - hb)} v(db_n)={vdd - 0.285 * hb}
.nodeset v(lb)={vdd - 0.86 - 0.285 * (1 - hb)} v(lb_n)={vdd - 0.86 - 0.285 * hb}
.nodeset v(y)={vdd - 0.285 * (1 - ha * hb)} v(y_n)={vdd - 0.285 * ha * hb}
.nodeset v(xdut.upper)={vdd - 0.86 + 0.36 * (1 - hb)} v(xdut.cascode)={vdd - 0.5 - 0.36 * (1 - hb)}
.nodeset v(xdut.tail)={vdd - 1.72} v(xload.tail)={vdd - 1.72}
.nodeset v(xdrv_a.tail)={vdd - 0.86} v(xdrv_b.tail)={vdd - 0.86}
.nodeset v(xload.upper)={vdd - 0.86 + 0.36 * (1 - hb)} v(xload.cascode)={vdd - 0.5 - 0.36 * (1 - hb)}

.control
set noaskquit
set num_threads=1

* A and B high: Y high, Q1 and Q3 carry the tail
op
let level = v(y)
set y_high = "$&level"
let level = v(y_n)
set yn_low = "$&level"
let tail_ma = 1000 * i(vee_dut)
print tail_ma
let emitter_ma = -1000 * @q.xdut.xq3.qnpn13g2[ie] / @nx@
print emitter_ma
* current for each um of width: the tail current bounds every load's, and the tail is rppd, then rsil
let width = @load_w@
if @tail_w@ < @load_w@
  let width = @tail_w@
end
let rppd_ma_per_um = tail_ma / width
print rppd_ma_per_um
let rsil_ma_per_um = tail_ma / @tail_rsil_w@
print rsil_ma_per_um

* A low: Q2 takes the current
alterparam ha = 0
reset
op
let swing_mv = 1000 * ($y_high - v(y))
print swing_mv
let swing_mv = 1000 * (v(y_n) - $yn_low)
print swing_mv
let emitter_ma = -1000 * @q.xdut.xq3.qnpn13g2[ie] / @nx@
print emitter_ma

* B low, A low and high: Q4 and Q5 take it
alterparam hb = 0
reset
op
let swing_mv = 1000 * ($y_high - v(y))
print swing_mv
let swing_mv = 1000 * (v(y_n) - $yn_low)
print swing_mv
let emitter_ma = -1000 * @q.xdut.xq4.qnpn13g2[ie] / @nx@
print emitter_ma

alterparam ha = 1
reset
op
let swing_mv = 1000 * ($y_high - v(y))
print swing_mv
let swing_mv = 1000 * (v(y_n) - $yn_low)
print swing_mv
let emitter_ma = -1000 * @q.xdut.xq4.qnpn13g2[ie] / @nx@
print emitter_ma
.endc

.end
