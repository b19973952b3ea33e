* soa: largest collector-emitter voltage of every HBT of the cml_buf and cml_and2 cells

* Each cml_buf version sits in a chain of three, as in its own bench. Q1 of the middle buffer sees
* v(y_n) - v(tail) and Q2 sees v(y) - v(tail). Each cml_and2 version takes A from a cml_buf of its
* version and B from another through an emitter follower (Nx 1, rppd pull-down), and drives a
* cml_buf. vce_max_v is printed once for each HBT, the cml_buf ones first, then Q1 to Q5 of
* cml_and2_l, _m and _h. The deck soa_clocked follows it in the same bench with the clocked cells.
* The tail node dips while a pair switches, so the run spans rising and falling edges of both
* inputs and all four input states of cml_and2. A node that no conducting HBT holds drifts on
* leakage alone, far slower than the run, so each cml_and2 is also held in each input state by an
* operating point, set by the sources' dc values (ha, hb). The run starts from the operating point
* with A low and B high and stays there until the first edge at 0.15 ns, so the cml_and2 figures of
* the run are taken from time zero and the other three states have operating points of their own.

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
.param ha = 0 hb = 1
va a 0 dc {vdd - 0.285 * (1 - ha)} pulse({vdd - 0.285} {vdd} 0.15n 20p 20p 0.18n 1n)
va_n a_n 0 dc {vdd - 0.285 * ha} pulse({vdd} {vdd - 0.285} 0.15n 20p 20p 0.18n 1n)
vb b 0 dc {vdd - 0.285 * (1 - hb)} pulse({vdd} {vdd - 0.285} 0.25n 20p 20p 0.18n 1n)
vb_n b_n 0 dc {vdd - 0.285 * hb} pulse({vdd - 0.285} {vdd} 0.25n 20p 20p 0.18n 1n)

xdrv_l a a_n b_l bn_l vcc 0 vbias vdd_cmos cml_buf_l
xl b_l bn_l y_l yn_l vcc 0 vbias vdd_cmos cml_buf_l
xload_l y_l yn_l z_l zn_l vcc 0 vbias vdd_cmos cml_buf_l

xdrv_m a a_n b_m bn_m vcc 0 vbias vdd_cmos cml_buf_m
xm b_m bn_m y_m yn_m vcc 0 vbias vdd_cmos cml_buf_m
xload_m y_m yn_m z_m zn_m vcc 0 vbias vdd_cmos cml_buf_m

xdrv_h a a_n b_h bn_h vcc 0 vbias vdd_cmos cml_buf_h
xh b_h bn_h y_h yn_h vcc 0 vbias vdd_cmos cml_buf_h
xload_h y_h yn_h z_h zn_h vcc 0 vbias vdd_cmos cml_buf_h

xsa_l a a_n sa_l san_l vcc 0 vbias vdd_cmos cml_buf_l
xsb_l b b_n sb_l sbn_l vcc 0 vbias vdd_cmos cml_buf_l
xf_l vcc sb_l lb_l 0 npn13g2 nx=1
xfn_l vcc sbn_l lbn_l 0 npn13g2 nx=1
xrf_l lb_l 0 0 rppd w=0.5u l=6.1u
xrfn_l lbn_l 0 0 rppd w=0.5u l=6.1u
xal sa_l san_l lb_l lbn_l ya_l yan_l vcc 0 vbias vdd_cmos cml_and2_l
xaload_l ya_l yan_l za_l zan_l vcc 0 vbias vdd_cmos cml_buf_l

xsa_m a a_n sa_m san_m vcc 0 vbias vdd_cmos cml_buf_m
xsb_m b b_n sb_m sbn_m vcc 0 vbias vdd_cmos cml_buf_m
xf_m vcc sb_m lb_m 0 npn13g2 nx=1
xfn_m vcc sbn_m lbn_m 0 npn13g2 nx=1
xrf_m lb_m 0 0 rppd w=0.5u l=6.1u
xrfn_m lbn_m 0 0 rppd w=0.5u l=6.1u
xam sa_m san_m lb_m lbn_m ya_m yan_m vcc 0 vbias vdd_cmos cml_and2_m
xaload_m ya_m yan_m za_m zan_m vcc 0 vbias vdd_cmos cml_buf_m

xsa_h a a_n sa_h san_h vcc 0 vbias vdd_cmos cml_buf_h
xsb_h b b_n sb_h sbn_h vcc 0 vbias vdd_cmos cml_buf_h
xf_h vcc sb_h lb_h 0 npn13g2 nx=1
xfn_h vcc sbn_h lbn_h 0 npn13g2 nx=1
xrf_h lb_h 0 0 rppd w=0.5u l=6.1u
xrfn_h lbn_h 0 0 rppd w=0.5u l=6.1u
xah sa_h san_h lb_h lbn_h ya_h yan_h vcc 0 vbias vdd_cmos cml_and2_h
xaload_h ya_h yan_h za_h zan_h vcc 0 vbias vdd_cmos cml_buf_h


* A shunt of 1e11 ohm from every node to ground lets the operating points converge at fh and
* 125 C, where with cml_buf_h at 2.2 um neither gmin nor source stepping always found one: the
* same deck at fh, 125 C, 2.375 V failed in one run and passed in another. It draws 10 pA a volt
* and moved the largest value by at most 1.1 mV at tt, 25 C, 2.5 V, ss, -40 C, 2.375 V and fh, 125 C, 2.375 V.
.options rshunt=1e11
.control
set noaskquit
set num_threads=1

* cml_and2 held in each input state; each op starts a new plot, so the largest values stay in shell variables
set and_l_q1 = 0
set and_l_q2 = 0
set and_l_q3 = 0
set and_l_q4 = 0
set and_l_q5 = 0
set and_m_q1 = 0
set and_m_q2 = 0
set and_m_q3 = 0
set and_m_q4 = 0
set and_m_q5 = 0
set and_h_q1 = 0
set and_h_q2 = 0
set and_h_q3 = 0
set and_h_q4 = 0
set and_h_q5 = 0
foreach ha 0 1
  foreach hb 0 1
    if $ha = 0 & $hb = 1
      continue
    end
    alterparam ha = $ha
    alterparam hb = $hb
    reset
    op
    let vce = v(yan_l) - v(xal.upper)
    if vce > $and_l_q1
      set and_l_q1 = "$&vce"
    end
    let vce = v(ya_l) - v(xal.upper)
    if vce > $and_l_q2
      set and_l_q2 = "$&vce"
    end
    let vce = v(xal.upper) - v(xal.tail)
    if vce > $and_l_q3
      set and_l_q3 = "$&vce"
    end
    let vce = v(xal.cascode) - v(xal.tail)
    if vce > $and_l_q4
      set and_l_q4 = "$&vce"
    end
    let vce = v(ya_l) - v(xal.cascode)
    if vce > $and_l_q5
      set and_l_q5 = "$&vce"
    end
    let vce = v(yan_m) - v(xam.upper)
    if vce > $and_m_q1
      set and_m_q1 = "$&vce"
    end
    let vce = v(ya_m) - v(xam.upper)
    if vce > $and_m_q2
      set and_m_q2 = "$&vce"
    end
    let vce = v(xam.upper) - v(xam.tail)
    if vce > $and_m_q3
      set and_m_q3 = "$&vce"
    end
    let vce = v(xam.cascode) - v(xam.tail)
    if vce > $and_m_q4
      set and_m_q4 = "$&vce"
    end
    let vce = v(ya_m) - v(xam.cascode)
    if vce > $and_m_q5
      set and_m_q5 = "$&vce"
    end
    let vce = v(yan_h) - v(xah.upper)
    if vce > $and_h_q1
      set and_h_q1 = "$&vce"
    end
    let vce = v(ya_h) - v(xah.upper)
    if vce > $and_h_q2
      set and_h_q2 = "$&vce"
    end
    let vce = v(xah.upper) - v(xah.tail)
    if vce > $and_h_q3
      set and_h_q3 = "$&vce"
    end
    let vce = v(xah.cascode) - v(xah.tail)
    if vce > $and_h_q4
      set and_h_q4 = "$&vce"
    end
    let vce = v(ya_h) - v(xah.cascode)
    if vce > $and_h_q5
      set and_h_q5 = "$&vce"
    end
  end
end

* both inputs switching
alterparam ha = 0
alterparam hb = 1
reset
tran 0.5p 0.5n
let vce_l_q1 = v(yn_l) - v(xl.tail)
let vce_l_q2 = v(y_l) - v(xl.tail)
let vce_m_q1 = v(yn_m) - v(xm.tail)
let vce_m_q2 = v(y_m) - v(xm.tail)
let vce_h_q1 = v(yn_h) - v(xh.tail)
let vce_h_q2 = v(y_h) - v(xh.tail)
meas tran l_q1 max vce_l_q1 from=0.05n to=0.5n
meas tran l_q2 max vce_l_q2 from=0.05n to=0.5n
meas tran m_q1 max vce_m_q1 from=0.05n to=0.5n
meas tran m_q2 max vce_m_q2 from=0.05n to=0.5n
meas tran h_q1 max vce_h_q1 from=0.05n to=0.5n
meas tran h_q2 max vce_h_q2 from=0.05n to=0.5n
let vce_al_q1 = v(yan_l) - v(xal.upper)
meas tran al_q1 max vce_al_q1 from=0 to=0.5n
let vce_al_q2 = v(ya_l) - v(xal.upper)
meas tran al_q2 max vce_al_q2 from=0 to=0.5n
let vce_al_q3 = v(xal.upper) - v(xal.tail)
meas tran al_q3 max vce_al_q3 from=0 to=0.5n
let vce_al_q4 = v(xal.cascode) - v(xal.tail)
meas tran al_q4 max vce_al_q4 from=0 to=0.5n
let vce_al_q5 = v(ya_l) - v(xal.cascode)
meas tran al_q5 max vce_al_q5 from=0 to=0.5n
let vce_am_q1 = v(yan_m) - v(xam.upper)
meas tran am_q1 max vce_am_q1 from=0 to=0.5n
let vce_am_q2 = v(ya_m) - v(xam.upper)
meas tran am_q2 max vce_am_q2 from=0 to=0.5n
let vce_am_q3 = v(xam.upper) - v(xam.tail)
meas tran am_q3 max vce_am_q3 from=0 to=0.5n
let vce_am_q4 = v(xam.cascode) - v(xam.tail)
meas tran am_q4 max vce_am_q4 from=0 to=0.5n
let vce_am_q5 = v(ya_m) - v(xam.cascode)
meas tran am_q5 max vce_am_q5 from=0 to=0.5n
let vce_ah_q1 = v(yan_h) - v(xah.upper)
meas tran ah_q1 max vce_ah_q1 from=0 to=0.5n
let vce_ah_q2 = v(ya_h) - v(xah.upper)
meas tran ah_q2 max vce_ah_q2 from=0 to=0.5n
let vce_ah_q3 = v(xah.upper) - v(xah.tail)
meas tran ah_q3 max vce_ah_q3 from=0 to=0.5n
let vce_ah_q4 = v(xah.cascode) - v(xah.tail)
meas tran ah_q4 max vce_ah_q4 from=0 to=0.5n
let vce_ah_q5 = v(ya_h) - v(xah.cascode)
meas tran ah_q5 max vce_ah_q5 from=0 to=0.5n
let vce_max_v = l_q1
print vce_max_v
let vce_max_v = l_q2
print vce_max_v
let vce_max_v = m_q1
print vce_max_v
let vce_max_v = m_q2
print vce_max_v
let vce_max_v = h_q1
print vce_max_v
let vce_max_v = h_q2
print vce_max_v


* cml_and2: the larger of the held states and the switching run
let vce_max_v = al_q1
if $and_l_q1 > al_q1
  let vce_max_v = $and_l_q1
end
print vce_max_v
let vce_max_v = al_q2
if $and_l_q2 > al_q2
  let vce_max_v = $and_l_q2
end
print vce_max_v
let vce_max_v = al_q3
if $and_l_q3 > al_q3
  let vce_max_v = $and_l_q3
end
print vce_max_v
let vce_max_v = al_q4
if $and_l_q4 > al_q4
  let vce_max_v = $and_l_q4
end
print vce_max_v
let vce_max_v = al_q5
if $and_l_q5 > al_q5
  let vce_max_v = $and_l_q5
end
print vce_max_v
let vce_max_v = am_q1
if $and_m_q1 > am_q1
  let vce_max_v = $and_m_q1
end
print vce_max_v
let vce_max_v = am_q2
if $and_m_q2 > am_q2
  let vce_max_v = $and_m_q2
end
print vce_max_v
let vce_max_v = am_q3
if $and_m_q3 > am_q3
  let vce_max_v = $and_m_q3
end
print vce_max_v
let vce_max_v = am_q4
if $and_m_q4 > am_q4
  let vce_max_v = $and_m_q4
end
print vce_max_v
let vce_max_v = am_q5
if $and_m_q5 > am_q5
  let vce_max_v = $and_m_q5
end
print vce_max_v
let vce_max_v = ah_q1
if $and_h_q1 > ah_q1
  let vce_max_v = $and_h_q1
end
print vce_max_v
let vce_max_v = ah_q2
if $and_h_q2 > ah_q2
  let vce_max_v = $and_h_q2
end
print vce_max_v
let vce_max_v = ah_q3
if $and_h_q3 > ah_q3
  let vce_max_v = $and_h_q3
end
print vce_max_v
let vce_max_v = ah_q4
if $and_h_q4 > ah_q4
  let vce_max_v = $and_h_q4
end
print vce_max_v
let vce_max_v = ah_q5
if $and_h_q5 > ah_q5
  let vce_max_v = $and_h_q5
end
print vce_max_v
.endc

.end
