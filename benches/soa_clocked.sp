* soa_clocked: largest collector-emitter voltage of every HBT of cml_latch and cml_div2

* Each cml_latch version takes D from a cml_buf on A and CK from another through an emitter follower
* (Nx 1, rppd pull-down) on B, as in its own bench, and drives a cml_buf. It is held in each input
* state by an operating point (the sources' dc values ha and hb) and runs in a transient over both
* edges of both inputs. The transient starts from the state with D low and CK high and stays there
* until the first edge of A at 0.15 ns, so the latch figures of the run are taken from time zero and
* the other three states have operating points of their own. Each cml_div2 version is clocked at
* 5 GHz through a cml_buf and drives a cml_buf, so within the run every latch of it is open and
* closed on both levels. vce_max_v is printed for Q1 to Q6 of cml_latch_l, _m and _h, then for each
* cml_div2 its two followers and Q1 to Q6 of its master and slave. The soa deck of cml_buf and
* cml_and2 runs before it in the same bench, and prints its 21 values first.

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
.param ha = 0 hb = 1
va a 0 dc {vdd - 0.285 * (1 - ha)} pulse({vdd - 0.285} {vdd} 0.15n 20p 20p 0.18n 1n)
va_n a_n 0 dc {vdd - 0.285 * ha} pulse({vdd} {vdd - 0.285} 0.15n 20p 20p 0.18n 1n)
vb b 0 dc {vdd - 0.285 * (1 - hb)} pulse({vdd} {vdd - 0.285} 0.25n 20p 20p 0.18n 1n)
vb_n b_n 0 dc {vdd - 0.285 * hb} pulse({vdd - 0.285} {vdd} 0.25n 20p 20p 0.18n 1n)

xsd_l a a_n sd_l sdn_l vcc 0 vbias vdd_cmos cml_buf_l
xsc_l b b_n sc_l scn_l vcc 0 vbias vdd_cmos cml_buf_l
xfc_l vcc sc_l lc_l 0 npn13g2 nx=1
xfcn_l vcc scn_l lcn_l 0 npn13g2 nx=1
xrc_l lc_l 0 0 rppd w=0.5u l=6.1u
xrcn_l lcn_l 0 0 rppd w=0.5u l=6.1u
xlat_l sd_l sdn_l lc_l lcn_l yl_l yln_l vcc 0 vbias vdd_cmos cml_latch_l
xlload_l yl_l yln_l zl_l zln_l vcc 0 vbias vdd_cmos cml_buf_l

xsd_m a a_n sd_m sdn_m vcc 0 vbias vdd_cmos cml_buf_m
xsc_m b b_n sc_m scn_m vcc 0 vbias vdd_cmos cml_buf_m
xfc_m vcc sc_m lc_m 0 npn13g2 nx=1
xfcn_m vcc scn_m lcn_m 0 npn13g2 nx=1
xrc_m lc_m 0 0 rppd w=0.5u l=6.1u
xrcn_m lcn_m 0 0 rppd w=0.5u l=6.1u
xlat_m sd_m sdn_m lc_m lcn_m yl_m yln_m vcc 0 vbias vdd_cmos cml_latch_m
xlload_m yl_m yln_m zl_m zln_m vcc 0 vbias vdd_cmos cml_buf_m

xsd_h a a_n sd_h sdn_h vcc 0 vbias vdd_cmos cml_buf_h
xsc_h b b_n sc_h scn_h vcc 0 vbias vdd_cmos cml_buf_h
xfc_h vcc sc_h lc_h 0 npn13g2 nx=1
xfcn_h vcc scn_h lcn_h 0 npn13g2 nx=1
xrc_h lc_h 0 0 rppd w=0.5u l=6.1u
xrcn_h lcn_h 0 0 rppd w=0.5u l=6.1u
xlat_h sd_h sdn_h lc_h lcn_h yl_h yln_h vcc 0 vbias vdd_cmos cml_latch_h
xlload_h yl_h yln_h zl_h zln_h vcc 0 vbias vdd_cmos cml_buf_h

vk k 0 pulse({vdd - 0.285} {vdd} 0.05n 20p 20p 80p 200p)
vk_n k_n 0 pulse({vdd} {vdd - 0.285} 0.05n 20p 20p 80p 200p)

xsk_l k k_n sk_l skn_l vcc 0 vbias vdd_cmos cml_buf_l
xdiv_l sk_l skn_l yd_l ydn_l vcc 0 vbias vdd_cmos cml_div2_l
xdload_l yd_l ydn_l zd_l zdn_l vcc 0 vbias vdd_cmos cml_buf_l

xsk_m k k_n sk_m skn_m vcc 0 vbias vdd_cmos cml_buf_m
xdiv_m sk_m skn_m yd_m ydn_m vcc 0 vbias vdd_cmos cml_div2_m
xdload_m yd_m ydn_m zd_m zdn_m vcc 0 vbias vdd_cmos cml_buf_m

xsk_h k k_n sk_h skn_h vcc 0 vbias vdd_cmos cml_buf_h
xdiv_h sk_h skn_h yd_h ydn_h vcc 0 vbias vdd_cmos cml_div2_h
xdload_h yd_h ydn_h zd_h zdn_h vcc 0 vbias vdd_cmos cml_buf_h

* a first guess with every divider at its power-up state and every latch low, without which the
* operating points can fail to converge
.nodeset v(yd_l)={vdd - 0.285} v(ydn_l)={vdd} v(xdiv_l.m)={vdd} v(xdiv_l.m_n)={vdd - 0.285}
.nodeset v(yl_l)={vdd - 0.285} v(yln_l)={vdd}
.nodeset v(yd_m)={vdd - 0.285} v(ydn_m)={vdd} v(xdiv_m.m)={vdd} v(xdiv_m.m_n)={vdd - 0.285}
.nodeset v(yl_m)={vdd - 0.285} v(yln_m)={vdd}
.nodeset v(yd_h)={vdd - 0.285} v(ydn_h)={vdd} v(xdiv_h.m)={vdd} v(xdiv_h.m_n)={vdd - 0.285}
.nodeset v(yl_h)={vdd - 0.285} v(yln_h)={vdd}

* A shunt of 1e11 ohm from every node to ground lets the operating points of the bistable latches
* converge at every swept point. With 1e13 ohm the transient's operating point at fh, 25 C and
* 2.375 V failed in one run and passed in another of the same deck, after a fall back to gmin
* stepping. It draws 10 pA a volt.
.options rshunt=1e11

.control
set noaskquit
set num_threads=1

* cml_latch held in each input state; each op starts a new plot, so the largest values stay in shell variables
set lat_l_q1 = 0
set lat_l_q2 = 0
set lat_l_q3 = 0
set lat_l_q4 = 0
set lat_l_q5 = 0
set lat_l_q6 = 0
set lat_m_q1 = 0
set lat_m_q2 = 0
set lat_m_q3 = 0
set lat_m_q4 = 0
set lat_m_q5 = 0
set lat_m_q6 = 0
set lat_h_q1 = 0
set lat_h_q2 = 0
set lat_h_q3 = 0
set lat_h_q4 = 0
set lat_h_q5 = 0
set lat_h_q6 = 0
foreach ha 0 1
  foreach hb 0 1
    if $ha = 0 & $hb = 1
      continue
    end
    alterparam ha = $ha
    alterparam hb = $hb
    reset
    op
    let vce = v(yln_l) - v(xlat_l.upper)
    if vce > $lat_l_q1
      set lat_l_q1 = "$&vce"
    end
    let vce = v(yl_l) - v(xlat_l.upper)
    if vce > $lat_l_q2
      set lat_l_q2 = "$&vce"
    end
    let vce = v(yln_l) - v(xlat_l.hold)
    if vce > $lat_l_q3
      set lat_l_q3 = "$&vce"
    end
    let vce = v(yl_l) - v(xlat_l.hold)
    if vce > $lat_l_q4
      set lat_l_q4 = "$&vce"
    end
    let vce = v(xlat_l.upper) - v(xlat_l.tail)
    if vce > $lat_l_q5
      set lat_l_q5 = "$&vce"
    end
    let vce = v(xlat_l.hold) - v(xlat_l.tail)
    if vce > $lat_l_q6
      set lat_l_q6 = "$&vce"
    end
    let vce = v(yln_m) - v(xlat_m.upper)
    if vce > $lat_m_q1
      set lat_m_q1 = "$&vce"
    end
    let vce = v(yl_m) - v(xlat_m.upper)
    if vce > $lat_m_q2
      set lat_m_q2 = "$&vce"
    end
    let vce = v(yln_m) - v(xlat_m.hold)
    if vce > $lat_m_q3
      set lat_m_q3 = "$&vce"
    end
    let vce = v(yl_m) - v(xlat_m.hold)
    if vce > $lat_m_q4
      set lat_m_q4 = "$&vce"
    end
    let vce = v(xlat_m.upper) - v(xlat_m.tail)
    if vce > $lat_m_q5
      set lat_m_q5 = "$&vce"
    end
    let vce = v(xlat_m.hold) - v(xlat_m.tail)
    if vce > $lat_m_q6
      set lat_m_q6 = "$&vce"
    end
    let vce = v(yln_h) - v(xlat_h.upper)
    if vce > $lat_h_q1
      set lat_h_q1 = "$&vce"
    end
    let vce = v(yl_h) - v(xlat_h.upper)
    if vce > $lat_h_q2
      set lat_h_q2 = "$&vce"
    end
    let vce = v(yln_h) - v(xlat_h.hold)
    if vce > $lat_h_q3
      set lat_h_q3 = "$&vce"
    end
    let vce = v(yl_h) - v(xlat_h.hold)
    if vce > $lat_h_q4
      set lat_h_q4 = "$&vce"
    end
    let vce = v(xlat_h.upper) - v(xlat_h.tail)
    if vce > $lat_h_q5
      set lat_h_q5 = "$&vce"
    end
    let vce = v(xlat_h.hold) - v(xlat_h.tail)
    if vce > $lat_h_q6
      set lat_h_q6 = "$&vce"
    end
  end
end

* both inputs switching, and the dividers clocked
alterparam ha = 0
alterparam hb = 1
reset
tran 0.5p 0.5n
* the latches over the whole run, then the dividers from their first clock edge
let vce_lat_l_q1 = v(yln_l) - v(xlat_l.upper)
meas tran lat_l_q1 max vce_lat_l_q1 from=0 to=0.5n
let vce_lat_l_q2 = v(yl_l) - v(xlat_l.upper)
meas tran lat_l_q2 max vce_lat_l_q2 from=0 to=0.5n
let vce_lat_l_q3 = v(yln_l) - v(xlat_l.hold)
meas tran lat_l_q3 max vce_lat_l_q3 from=0 to=0.5n
let vce_lat_l_q4 = v(yl_l) - v(xlat_l.hold)
meas tran lat_l_q4 max vce_lat_l_q4 from=0 to=0.5n
let vce_lat_l_q5 = v(xlat_l.upper) - v(xlat_l.tail)
meas tran lat_l_q5 max vce_lat_l_q5 from=0 to=0.5n
let vce_lat_l_q6 = v(xlat_l.hold) - v(xlat_l.tail)
meas tran lat_l_q6 max vce_lat_l_q6 from=0 to=0.5n
let vce_lat_m_q1 = v(yln_m) - v(xlat_m.upper)
meas tran lat_m_q1 max vce_lat_m_q1 from=0 to=0.5n
let vce_lat_m_q2 = v(yl_m) - v(xlat_m.upper)
meas tran lat_m_q2 max vce_lat_m_q2 from=0 to=0.5n
let vce_lat_m_q3 = v(yln_m) - v(xlat_m.hold)
meas tran lat_m_q3 max vce_lat_m_q3 from=0 to=0.5n
let vce_lat_m_q4 = v(yl_m) - v(xlat_m.hold)
meas tran lat_m_q4 max vce_lat_m_q4 from=0 to=0.5n
let vce_lat_m_q5 = v(xlat_m.upper) - v(xlat_m.tail)
meas tran lat_m_q5 max vce_lat_m_q5 from=0 to=0.5n
let vce_lat_m_q6 = v(xlat_m.hold) - v(xlat_m.tail)
meas tran lat_m_q6 max vce_lat_m_q6 from=0 to=0.5n
let vce_lat_h_q1 = v(yln_h) - v(xlat_h.upper)
meas tran lat_h_q1 max vce_lat_h_q1 from=0 to=0.5n
let vce_lat_h_q2 = v(yl_h) - v(xlat_h.upper)
meas tran lat_h_q2 max vce_lat_h_q2 from=0 to=0.5n
let vce_lat_h_q3 = v(yln_h) - v(xlat_h.hold)
meas tran lat_h_q3 max vce_lat_h_q3 from=0 to=0.5n
let vce_lat_h_q4 = v(yl_h) - v(xlat_h.hold)
meas tran lat_h_q4 max vce_lat_h_q4 from=0 to=0.5n
let vce_lat_h_q5 = v(xlat_h.upper) - v(xlat_h.tail)
meas tran lat_h_q5 max vce_lat_h_q5 from=0 to=0.5n
let vce_lat_h_q6 = v(xlat_h.hold) - v(xlat_h.tail)
meas tran lat_h_q6 max vce_lat_h_q6 from=0 to=0.5n
let vce_div_l_f1 = v(vcc) - v(xdiv_l.ckl)
meas tran div_l_f1 max vce_div_l_f1 from=0.05n to=0.5n
let vce_div_l_f2 = v(vcc) - v(xdiv_l.ckl_n)
meas tran div_l_f2 max vce_div_l_f2 from=0.05n to=0.5n
let vce_div_l_xm_q1 = v(xdiv_l.m_n) - v(xdiv_l.xm_upper)
meas tran div_l_xm_q1 max vce_div_l_xm_q1 from=0.05n to=0.5n
let vce_div_l_xm_q2 = v(xdiv_l.m) - v(xdiv_l.xm_upper)
meas tran div_l_xm_q2 max vce_div_l_xm_q2 from=0.05n to=0.5n
let vce_div_l_xm_q3 = v(xdiv_l.m_n) - v(xdiv_l.xm_hold)
meas tran div_l_xm_q3 max vce_div_l_xm_q3 from=0.05n to=0.5n
let vce_div_l_xm_q4 = v(xdiv_l.m) - v(xdiv_l.xm_hold)
meas tran div_l_xm_q4 max vce_div_l_xm_q4 from=0.05n to=0.5n
let vce_div_l_xm_q5 = v(xdiv_l.xm_upper) - v(xdiv_l.xm_tail)
meas tran div_l_xm_q5 max vce_div_l_xm_q5 from=0.05n to=0.5n
let vce_div_l_xm_q6 = v(xdiv_l.xm_hold) - v(xdiv_l.xm_tail)
meas tran div_l_xm_q6 max vce_div_l_xm_q6 from=0.05n to=0.5n
let vce_div_l_xs_q1 = v(ydn_l) - v(xdiv_l.xs_upper)
meas tran div_l_xs_q1 max vce_div_l_xs_q1 from=0.05n to=0.5n
let vce_div_l_xs_q2 = v(yd_l) - v(xdiv_l.xs_upper)
meas tran div_l_xs_q2 max vce_div_l_xs_q2 from=0.05n to=0.5n
let vce_div_l_xs_q3 = v(ydn_l) - v(xdiv_l.xs_hold)
meas tran div_l_xs_q3 max vce_div_l_xs_q3 from=0.05n to=0.5n
let vce_div_l_xs_q4 = v(yd_l) - v(xdiv_l.xs_hold)
meas tran div_l_xs_q4 max vce_div_l_xs_q4 from=0.05n to=0.5n
let vce_div_l_xs_q5 = v(xdiv_l.xs_upper) - v(xdiv_l.xs_tail)
meas tran div_l_xs_q5 max vce_div_l_xs_q5 from=0.05n to=0.5n
let vce_div_l_xs_q6 = v(xdiv_l.xs_hold) - v(xdiv_l.xs_tail)
meas tran div_l_xs_q6 max vce_div_l_xs_q6 from=0.05n to=0.5n
let vce_div_m_f1 = v(vcc) - v(xdiv_m.ckl)
meas tran div_m_f1 max vce_div_m_f1 from=0.05n to=0.5n
let vce_div_m_f2 = v(vcc) - v(xdiv_m.ckl_n)
meas tran div_m_f2 max vce_div_m_f2 from=0.05n to=0.5n
let vce_div_m_xm_q1 = v(xdiv_m.m_n) - v(xdiv_m.xm_upper)
meas tran div_m_xm_q1 max vce_div_m_xm_q1 from=0.05n to=0.5n
let vce_div_m_xm_q2 = v(xdiv_m.m) - v(xdiv_m.xm_upper)
meas tran div_m_xm_q2 max vce_div_m_xm_q2 from=0.05n to=0.5n
let vce_div_m_xm_q3 = v(xdiv_m.m_n) - v(xdiv_m.xm_hold)
meas tran div_m_xm_q3 max vce_div_m_xm_q3 from=0.05n to=0.5n
let vce_div_m_xm_q4 = v(xdiv_m.m) - v(xdiv_m.xm_hold)
meas tran div_m_xm_q4 max vce_div_m_xm_q4 from=0.05n to=0.5n
let vce_div_m_xm_q5 = v(xdiv_m.xm_upper) - v(xdiv_m.xm_tail)
meas tran div_m_xm_q5 max vce_div_m_xm_q5 from=0.05n to=0.5n
let vce_div_m_xm_q6 = v(xdiv_m.xm_hold) - v(xdiv_m.xm_tail)
meas tran div_m_xm_q6 max vce_div_m_xm_q6 from=0.05n to=0.5n
let vce_div_m_xs_q1 = v(ydn_m) - v(xdiv_m.xs_upper)
meas tran div_m_xs_q1 max vce_div_m_xs_q1 from=0.05n to=0.5n
let vce_div_m_xs_q2 = v(yd_m) - v(xdiv_m.xs_upper)
meas tran div_m_xs_q2 max vce_div_m_xs_q2 from=0.05n to=0.5n
let vce_div_m_xs_q3 = v(ydn_m) - v(xdiv_m.xs_hold)
meas tran div_m_xs_q3 max vce_div_m_xs_q3 from=0.05n to=0.5n
let vce_div_m_xs_q4 = v(yd_m) - v(xdiv_m.xs_hold)
meas tran div_m_xs_q4 max vce_div_m_xs_q4 from=0.05n to=0.5n
let vce_div_m_xs_q5 = v(xdiv_m.xs_upper) - v(xdiv_m.xs_tail)
meas tran div_m_xs_q5 max vce_div_m_xs_q5 from=0.05n to=0.5n
let vce_div_m_xs_q6 = v(xdiv_m.xs_hold) - v(xdiv_m.xs_tail)
meas tran div_m_xs_q6 max vce_div_m_xs_q6 from=0.05n to=0.5n
let vce_div_h_f1 = v(vcc) - v(xdiv_h.ckl)
meas tran div_h_f1 max vce_div_h_f1 from=0.05n to=0.5n
let vce_div_h_f2 = v(vcc) - v(xdiv_h.ckl_n)
meas tran div_h_f2 max vce_div_h_f2 from=0.05n to=0.5n
let vce_div_h_xm_q1 = v(xdiv_h.m_n) - v(xdiv_h.xm_upper)
meas tran div_h_xm_q1 max vce_div_h_xm_q1 from=0.05n to=0.5n
let vce_div_h_xm_q2 = v(xdiv_h.m) - v(xdiv_h.xm_upper)
meas tran div_h_xm_q2 max vce_div_h_xm_q2 from=0.05n to=0.5n
let vce_div_h_xm_q3 = v(xdiv_h.m_n) - v(xdiv_h.xm_hold)
meas tran div_h_xm_q3 max vce_div_h_xm_q3 from=0.05n to=0.5n
let vce_div_h_xm_q4 = v(xdiv_h.m) - v(xdiv_h.xm_hold)
meas tran div_h_xm_q4 max vce_div_h_xm_q4 from=0.05n to=0.5n
let vce_div_h_xm_q5 = v(xdiv_h.xm_upper) - v(xdiv_h.xm_tail)
meas tran div_h_xm_q5 max vce_div_h_xm_q5 from=0.05n to=0.5n
let vce_div_h_xm_q6 = v(xdiv_h.xm_hold) - v(xdiv_h.xm_tail)
meas tran div_h_xm_q6 max vce_div_h_xm_q6 from=0.05n to=0.5n
let vce_div_h_xs_q1 = v(ydn_h) - v(xdiv_h.xs_upper)
meas tran div_h_xs_q1 max vce_div_h_xs_q1 from=0.05n to=0.5n
let vce_div_h_xs_q2 = v(yd_h) - v(xdiv_h.xs_upper)
meas tran div_h_xs_q2 max vce_div_h_xs_q2 from=0.05n to=0.5n
let vce_div_h_xs_q3 = v(ydn_h) - v(xdiv_h.xs_hold)
meas tran div_h_xs_q3 max vce_div_h_xs_q3 from=0.05n to=0.5n
let vce_div_h_xs_q4 = v(yd_h) - v(xdiv_h.xs_hold)
meas tran div_h_xs_q4 max vce_div_h_xs_q4 from=0.05n to=0.5n
let vce_div_h_xs_q5 = v(xdiv_h.xs_upper) - v(xdiv_h.xs_tail)
meas tran div_h_xs_q5 max vce_div_h_xs_q5 from=0.05n to=0.5n
let vce_div_h_xs_q6 = v(xdiv_h.xs_hold) - v(xdiv_h.xs_tail)
meas tran div_h_xs_q6 max vce_div_h_xs_q6 from=0.05n to=0.5n

* cml_latch: the larger of the held states and the switching run
let vce_max_v = lat_l_q1
if $lat_l_q1 > lat_l_q1
  let vce_max_v = $lat_l_q1
end
print vce_max_v
let vce_max_v = lat_l_q2
if $lat_l_q2 > lat_l_q2
  let vce_max_v = $lat_l_q2
end
print vce_max_v
let vce_max_v = lat_l_q3
if $lat_l_q3 > lat_l_q3
  let vce_max_v = $lat_l_q3
end
print vce_max_v
let vce_max_v = lat_l_q4
if $lat_l_q4 > lat_l_q4
  let vce_max_v = $lat_l_q4
end
print vce_max_v
let vce_max_v = lat_l_q5
if $lat_l_q5 > lat_l_q5
  let vce_max_v = $lat_l_q5
end
print vce_max_v
let vce_max_v = lat_l_q6
if $lat_l_q6 > lat_l_q6
  let vce_max_v = $lat_l_q6
end
print vce_max_v
let vce_max_v = lat_m_q1
if $lat_m_q1 > lat_m_q1
  let vce_max_v = $lat_m_q1
end
print vce_max_v
let vce_max_v = lat_m_q2
if $lat_m_q2 > lat_m_q2
  let vce_max_v = $lat_m_q2
end
print vce_max_v
let vce_max_v = lat_m_q3
if $lat_m_q3 > lat_m_q3
  let vce_max_v = $lat_m_q3
end
print vce_max_v
let vce_max_v = lat_m_q4
if $lat_m_q4 > lat_m_q4
  let vce_max_v = $lat_m_q4
end
print vce_max_v
let vce_max_v = lat_m_q5
if $lat_m_q5 > lat_m_q5
  let vce_max_v = $lat_m_q5
end
print vce_max_v
let vce_max_v = lat_m_q6
if $lat_m_q6 > lat_m_q6
  let vce_max_v = $lat_m_q6
end
print vce_max_v
let vce_max_v = lat_h_q1
if $lat_h_q1 > lat_h_q1
  let vce_max_v = $lat_h_q1
end
print vce_max_v
let vce_max_v = lat_h_q2
if $lat_h_q2 > lat_h_q2
  let vce_max_v = $lat_h_q2
end
print vce_max_v
let vce_max_v = lat_h_q3
if $lat_h_q3 > lat_h_q3
  let vce_max_v = $lat_h_q3
end
print vce_max_v
let vce_max_v = lat_h_q4
if $lat_h_q4 > lat_h_q4
  let vce_max_v = $lat_h_q4
end
print vce_max_v
let vce_max_v = lat_h_q5
if $lat_h_q5 > lat_h_q5
  let vce_max_v = $lat_h_q5
end
print vce_max_v
let vce_max_v = lat_h_q6
if $lat_h_q6 > lat_h_q6
  let vce_max_v = $lat_h_q6
end
print vce_max_v

* cml_div2: the switching run
let vce_max_v = div_l_f1
print vce_max_v
let vce_max_v = div_l_f2
print vce_max_v
let vce_max_v = div_l_xm_q1
print vce_max_v
let vce_max_v = div_l_xm_q2
print vce_max_v
let vce_max_v = div_l_xm_q3
print vce_max_v
let vce_max_v = div_l_xm_q4
print vce_max_v
let vce_max_v = div_l_xm_q5
print vce_max_v
let vce_max_v = div_l_xm_q6
print vce_max_v
let vce_max_v = div_l_xs_q1
print vce_max_v
let vce_max_v = div_l_xs_q2
print vce_max_v
let vce_max_v = div_l_xs_q3
print vce_max_v
let vce_max_v = div_l_xs_q4
print vce_max_v
let vce_max_v = div_l_xs_q5
print vce_max_v
let vce_max_v = div_l_xs_q6
print vce_max_v
let vce_max_v = div_m_f1
print vce_max_v
let vce_max_v = div_m_f2
print vce_max_v
let vce_max_v = div_m_xm_q1
print vce_max_v
let vce_max_v = div_m_xm_q2
print vce_max_v
let vce_max_v = div_m_xm_q3
print vce_max_v
let vce_max_v = div_m_xm_q4
print vce_max_v
let vce_max_v = div_m_xm_q5
print vce_max_v
let vce_max_v = div_m_xm_q6
print vce_max_v
let vce_max_v = div_m_xs_q1
print vce_max_v
let vce_max_v = div_m_xs_q2
print vce_max_v
let vce_max_v = div_m_xs_q3
print vce_max_v
let vce_max_v = div_m_xs_q4
print vce_max_v
let vce_max_v = div_m_xs_q5
print vce_max_v
let vce_max_v = div_m_xs_q6
print vce_max_v
let vce_max_v = div_h_f1
print vce_max_v
let vce_max_v = div_h_f2
print vce_max_v
let vce_max_v = div_h_xm_q1
print vce_max_v
let vce_max_v = div_h_xm_q2
print vce_max_v
let vce_max_v = div_h_xm_q3
print vce_max_v
let vce_max_v = div_h_xm_q4
print vce_max_v
let vce_max_v = div_h_xm_q5
print vce_max_v
let vce_max_v = div_h_xm_q6
print vce_max_v
let vce_max_v = div_h_xs_q1
print vce_max_v
let vce_max_v = div_h_xs_q2
print vce_max_v
let vce_max_v = div_h_xs_q3
print vce_max_v
let vce_max_v = div_h_xs_q4
print vce_max_v
let vce_max_v = div_h_xs_q5
print vce_max_v
let vce_max_v = div_h_xs_q6
print vce_max_v
.endc

.end
