* soa: largest collector-emitter voltage of every HBT of the cml_buf cells

* Each version sits in a chain of three, as in its own bench. Q1 of the middle buffer sees
* v(y_n) - v(tail) and Q2 sees v(y) - v(tail). vce_max_v is printed once for each HBT.
* The tail node dips while the pair switches, so the run spans one rising and one falling edge.

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
va a 0 pulse({vdd - 0.285} {vdd} 0.15n 20p 20p 0.18n 1n)
va_n a_n 0 pulse({vdd} {vdd - 0.285} 0.15n 20p 20p 0.18n 1n)

xdrv_l a a_n b_l bn_l vcc 0 vbias vdd_cmos cml_buf_l
xl b_l bn_l y_l yn_l vcc 0 vbias vdd_cmos cml_buf_l
xload_l y_l yn_l z_l zn_l vcc 0 vbias vdd_cmos cml_buf_l

xdrv_m a a_n b_m bn_m vcc 0 vbias vdd_cmos cml_buf_m
xm b_m bn_m y_m yn_m vcc 0 vbias vdd_cmos cml_buf_m
xload_m y_m yn_m z_m zn_m vcc 0 vbias vdd_cmos cml_buf_m

xdrv_h a a_n b_h bn_h vcc 0 vbias vdd_cmos cml_buf_h
xh b_h bn_h y_h yn_h vcc 0 vbias vdd_cmos cml_buf_h
xload_h y_h yn_h z_h zn_h vcc 0 vbias vdd_cmos cml_buf_h

.control
set noaskquit
set num_threads=1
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
.endc

.end
