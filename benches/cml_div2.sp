* cml_div2: static output levels, tail current and emitter current of one divider between a driver and a load

* CK comes from a cml_buf of the same version at L1, and the divider's own follower moves it to the
* clock pairs. xdut drives the clock input of an identical divider and alone draws from vee_dut. The
* cell is extracted flat, so a device of its master (XM) or slave (XS) latch is xm_NAME or xs_NAME
* inside xdut.
* A held state has a twin of the other sense, and an operating point alone may settle between them,
* so each state is reached by a DC sweep of vs from 0 to 4, which starts every point from the one
* before. bforce draws a current from Q_N into Q (from Q into Q_N for hq = 0) of up to twice the
* tree's tail current. Up to vs = 1, CK is low and the current falls to zero, so the slave holds Q at
* hq and the open master takes Q_N. From 1 to 2 the current comes back, from 2 to 3 CK rises and the
* master closes on Q_N, and from 3 to 4 the current falls again, so the open slave passes the
* master's level, the other sense. The points at vs = 1 and vs = 4 are the four static states over
* the two sweeps.

.param hq = 1

vcc vcc 0 {vdd}
vee_dut vee_dut 0 0
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
vs s 0 0
bc c 0 v = {vdd} - 0.285 * (1 - min(1, max(0, v(s) - 2)))
bc_n c_n 0 v = {vdd} - 0.285 * min(1, max(0, v(s) - 2))
bforce q_n q i = {(2 * hq - 1) * 2e-3 * @tail_ma@} * (max(0, 1 - v(s)) + min(1, max(0, v(s) - 1)) - min(1, max(0, v(s) - 3)))

xdrv c c_n ck ck_n vcc 0 vbias vdd_cmos cml_buf_@version@
xdut ck ck_n q q_n vcc vee_dut vbias vdd_cmos @cell@
xload q q_n z z_n vcc 0 vbias vdd_cmos @cell@

* A shunt of 1e13 ohm from every node to ground keeps the sweeps of the bistable trees converging
* to the right state at every swept point; without it one point of cml_div2_l came out with a
* swing of 647 mV and emitter currents of nan. It draws 0.1 pA a volt.
.options rshunt=1e13

.control
set noaskquit
set num_threads=1

* Q held high, then low after CK rises; each dc starts a new plot, so levels stay in shell variables
dc vs 0 4 0.1
let last = length(v(q)) - 1
let level = v(q)[10]
set held_high = "$&level"
let level = v(q_n)[10]
set held_high_n = "$&level"
let level = v(q)[last]
set open_low = "$&level"
let level = v(q_n)[last]
set open_low_n = "$&level"
* CK high: each clock pair's conducting HBT, and the clock follower on the high side, over their
* emitters, at the last point
let tail_ma = 1000 * i(vee_dut)[last]
print tail_ma
let slave_ma = -1000 * @q.xdut.xs_xq5.qnpn13g2[ie]
let master_ma = -1000 * @q.xdut.xm_xq6.qnpn13g2[ie]
let follower_ma = -1000 * @q.xdut.xqf1.qnpn13g2[ie]
let emitter_ma = slave_ma / @nx@
print emitter_ma
let emitter_ma = master_ma / @nx@
print emitter_ma
let emitter_ma = follower_ma / @follower_nx@
print emitter_ma
* current for each um of width: a tree's tail current bounds its loads', its tail is rppd, then
* rsil, and each follower's pull-down carries the follower's current
let tree_ma = slave_ma
if master_ma > slave_ma
  let tree_ma = master_ma
end
let width = @load_w@
if @tail_w@ < @load_w@
  let width = @tail_w@
end
let rppd_ma_per_um = tree_ma / width
print rppd_ma_per_um
let rppd_ma_per_um = follower_ma / @follower_w@
print rppd_ma_per_um
let rsil_ma_per_um = tree_ma / @tail_rsil_w@
print rsil_ma_per_um

* Q held low, then high
alterparam hq = 0
reset
dc vs 0 4 0.1
let last = length(v(q)) - 1
let swing_mv = 1000 * ($held_high - v(q)[10])
print swing_mv
let swing_mv = 1000 * (v(q_n)[10] - $held_high_n)
print swing_mv
let swing_mv = 1000 * (v(q)[last] - $open_low)
print swing_mv
let swing_mv = 1000 * ($open_low_n - v(q_n)[last])
print swing_mv
let emitter_ma = -1000 * @q.xdut.xs_xq5.qnpn13g2[ie] / @nx@
print emitter_ma
let emitter_ma = -1000 * @q.xdut.xm_xq6.qnpn13g2[ie] / @nx@
print emitter_ma
let emitter_ma = -1000 * @q.xdut.xqf1.qnpn13g2[ie] / @follower_nx@
print emitter_ma
.endc

.end
