* cml_and2_duality: AND, OR, NAND y_and NOR from four cml_and2_m, by exchanging true y_and complement wires

* OR takes the complements of both inputs y_and gives its true output at the cell's Y_N, NAND exchanges
* the outputs alone, y_and NOR the inputs alone. A is driven at L1 from ideal sources, y_and B through an
* emitter follower (Nx 1, rppd pull-down) at the run's own models, temperature y_and VCC. Each of the
* four input states is one operating point. A gate output is right when its differential voltage is
* at least 200 mV with the expected sign; wrong_count is the number of wrong outputs over all states.

.param ha = 0 hb = 0

vcc vcc 0 {vdd}
vbias vbias 0 {vbe}
vdd_cmos vdd_cmos 0 {vdd_cmos}
va a 0 {vdd - 0.285 * (1 - ha)}
va_n a_n 0 {vdd - 0.285 * ha}
vb b 0 {vdd - 0.285 * (1 - hb)}
vb_n b_n 0 {vdd - 0.285 * hb}
xqf vcc b lb 0 npn13g2 nx=1
xqf_n vcc b_n lb_n 0 npn13g2 nx=1
xrf lb 0 0 rppd w=0.5u l=6.1u
xrf_n lb_n 0 0 rppd w=0.5u l=6.1u

x_and a a_n lb lb_n y_and y_and_n vcc 0 vbias vdd_cmos cml_and2_m
x_or a_n a lb_n lb y_or_n y_or vcc 0 vbias vdd_cmos cml_and2_m
x_nand a a_n lb lb_n y_nand_n y_nand vcc 0 vbias vdd_cmos cml_and2_m
x_nor a_n a lb_n lb y_nor y_nor_n vcc 0 vbias vdd_cmos cml_and2_m

.control
set noaskquit
set num_threads=1
set wrong = 0
foreach ha 0 1
  foreach hb 0 1
    alterparam ha = $ha
    alterparam hb = $hb
    reset
    op
    let expected = $ha * $hb
    let diff = v(y_and) - v(y_and_n)
    let ok = 0
    if expected > 0.5
      if diff >= 0.2
        let ok = 1
      end
    else
      if diff <= -0.2
        let ok = 1
      end
    end
    set and_out = "$&diff"
    if ok < 0.5
      let count = $wrong + 1
      set wrong = "$&count"
    end
    let expected = $ha + $hb - $ha * $hb
    let diff = v(y_or) - v(y_or_n)
    let ok = 0
    if expected > 0.5
      if diff >= 0.2
        let ok = 1
      end
    else
      if diff <= -0.2
        let ok = 1
      end
    end
    set or_out = "$&diff"
    if ok < 0.5
      let count = $wrong + 1
      set wrong = "$&count"
    end
    let expected = 1 - $ha * $hb
    let diff = v(y_nand) - v(y_nand_n)
    let ok = 0
    if expected > 0.5
      if diff >= 0.2
        let ok = 1
      end
    else
      if diff <= -0.2
        let ok = 1
      end
    end
    set nand_out = "$&diff"
    if ok < 0.5
      let count = $wrong + 1
      set wrong = "$&count"
    end
    let expected = 1 - $ha - $hb + $ha * $hb
    let diff = v(y_nor) - v(y_nor_n)
    let ok = 0
    if expected > 0.5
      if diff >= 0.2
        let ok = 1
      end
    else
      if diff <= -0.2
        let ok = 1
      end
    end
    set nor_out = "$&diff"
    if ok < 0.5
      let count = $wrong + 1
      set wrong = "$&count"
    end
    echo "A=$ha B=$hb: AND $and_out V, OR $or_out V, NAND $nand_out V, NOR $nor_out V"
  end
end
let wrong_count = $wrong
print wrong_count
.endc

.end
