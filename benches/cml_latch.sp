* cml_latch: static output levels, tail current and emitter current of one latch between drivers and a load

* D comes from a cml_buf of the same version at L1. CK comes from another through an emitter follower
* (Nx 1, rppd pull-down, about 0.5 mA at tt), so the clock pair sees an L2 level of the run's own
* models, temperature and VCC. xdut drives the data pair of an identical latch on the same clock and
* alone draws from vee_dut.
* With CK high the latch is open and each state is one operating point. A held state has a twin of
* the other sense, and an operating point alone may settle between them, so it is reached by a DC
* sweep of vs from 0 to 2, which starts every point from the one before: from 0 to 1 CK falls with D
* at hq, and from 1 to 2 D moves to the other level. The last point holds hq against D.

.param hq = 1

vcc vcc 0 {vdd}
vee_dut vee_dut 0 0
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vs s 0 0
bd d 0 v = {vdd} - 0.285 * ({(1 - hq)} + {(2 * hq - 1)} * min(1, max(0, v(s) - 1)))
bd_n d_n 0 v = {vdd} - 0.285 * ({hq} - {(2 * hq - 1)} * min(1, max(0, v(s) - 1)))
bc c 0 v = {vdd} - 0.285 * min(1, max(0, v(s)))
bc_n c_n 0 v = {vdd} - 0.285 * (1 - min(1, max(0, v(s))))

xdrv_d d d_n dd dd_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdrv_c c c_n dc dc_n vcc 0 vbias vdd_cmos cml_buf_@version@
xqf vcc dc lc 0 npn13g2 nx=1
xqf_n vcc dc_n lc_n 0 npn13g2 nx=1
xrf lc 0 0 rppd w=0.5u l=6.1u
xrf_n lc_n 0 0 rppd w=0.5u l=6.1u
xdut dd dd_n lc lc_n q q_n vcc vee_dut vbias vdd_cmos @cell@
xload q q_n lc lc_n z z_n vcc 0 vbias vdd_cmos @cell@

* A shunt of 1e13 ohm from every node to ground keeps the sweeps of the bistable tree converging to
* the right state at every swept point, as in the cml_div2 bench. It draws 0.1 pA a volt.
.options rshunt=1e13

.control
set noaskquit
set num_threads=1

* open with D high: Q high, Q5 carries the tail
op
let level = v(q)
set q_high = "$&level"
let level = v(q_n)
set qn_low = "$&level"
let tail_ma = 1000 * i(vee_dut)
print tail_ma
let emitter_ma = -1000 * @q.xdut.xq5.qnpn13g2[ie] / @nx@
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

* open with D low
alterparam hq = 0
reset
op
let level = v(q)
set q_low = "$&level"
let level = v(q_n)
set qn_high = "$&level"
let swing_mv = 1000 * ($q_high - $q_low)
print swing_mv
let swing_mv = 1000 * ($qn_high - $qn_low)
print swing_mv
let emitter_ma = -1000 * @q.xdut.xq5.qnpn13g2[ie] / @nx@
print emitter_ma

* closed, holding Q low against D high, then Q high against D low; Q6 and the hold pair carry the
* tail at the last point
dc vs 0 2 0.1
let last = length(v(q)) - 1
let swing_mv = 1000 * ($q_high - v(q)[last])
print swing_mv
let swing_mv = 1000 * (v(q_n)[last] - $qn_low)
print swing_mv
let emitter_ma = -1000 * @q.xdut.xq6.qnpn13g2[ie] / @nx@
print emitter_ma

alterparam hq = 1
reset
dc vs 0 2 0.1
let last = length(v(q)) - 1
let swing_mv = 1000 * (v(q)[last] - $q_low)
print swing_mv
let swing_mv = 1000 * ($qn_high - v(q_n)[last])
print swing_mv
let emitter_ma = -1000 * @q.xdut.xq6.qnpn13g2[ie] / @nx@
print emitter_ma
.endc

.end
