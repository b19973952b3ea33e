* tspc_toggle: tspc_div2_1 dividing a clock that reaches it through a kit inverter

* The ideal source has 15 ps edges and falls at every whole period, and sg13g2_inv_1 turns each
* fall into a rising CLK edge, as a driving cell would. Q drives 5 fF. A run divides by two when,
* over 16 clock periods from the ninth on, Q rises through 90 % of VDD 8 times and falls through
* 10 % 8 times. Q lags CLK by most of a period near 5 GHz, so no fixed sampling phase would do.
* wrong_mhz_F is how many crossings are missing or extra, at 5000 and 3000 MHz (the design input
* frequencies at tt and ss) and at 6000 and 3600 MHz (1.2 times those). toggle_ghz is the highest frequency of a
* bisection between 2 and 14 GHz in 9 steps at which the run divides by two. fmin_mhz is one
* over the longest period of a log bisection between 1 ns and 100 us in 14 steps at which it
* still divides by two, judged over 4 periods after 2. Leakage sets it, so it is found at fh
* alone, and the other corners hold at 100 us. energy_fj is the energy that the cell draws from
* its own supply in one input period at 1 GHz, with its 5 fF load, and without the inverter's.

.param f = 5e9
.param edge = 15p
.param toggling = 1
.csparam supply = {vdd}

* toggle runs: the driven cell; fmin runs: a second cell on an ideal clock, with the first
* one's supply off, because the inverter's output stopped runs near the longest period on a
* timestep too small
* Near the longest period that holds, a leaking QB takes the three stages through a slow swing
* whose fast edges stopped trapezoidal runs on a timestep too small.
.options method=gear

vdd vdd 0 {vdd * toggling}
vsource ck 0 pulse({vdd * toggling} 0 0 {edge} {edge} {0.5 / f - edge} {1 / f})
xdriver clk ck vdd 0 sg13g2_inv_1
vcell vcell 0 {vdd * toggling}
xdut q clk vcell 0 tspc_div2_1
cq q 0 5f

vhold hold_vdd 0 {vdd}
vhold_clk hold_clk 0 pulse(0 {vdd * (1 - toggling)} 0 {edge} {edge} {0.5 / f - edge} {1 / f})
xhold hold_q hold_clk hold_vdd 0 tspc_div2_1
chold hold_q 0 5f

.control
set noaskquit
set num_threads=1
let top = 0.9 * supply
set top = "$&top"
let bottom = 0.1 * supply
set bottom = "$&bottom"
compose fixed values 5000 3000 6000 3600

* runs 0 to 3 at the fixed frequencies, 4 to 14 the toggle bisection (its ends first), then
* 15 to 30 the period bisection of fmin (its ends first)
set low_ghz = 2
set high_ghz = 14
set fast = 1e-9
set slow = 1e-4
set found = 1
set run = 0
set toggling = 1
set output = q
repeat 31
  set settle = 9
  set periods = 16
  if $run lt 4
    let mhz = fixed[$run]
    let period = 1e-6 / mhz
  else
    if $run lt 15
      if $run = 4
        let period = 1e-9 / $low_ghz
      else
        if $run = 5
          let period = 1e-9 / $high_ghz
        else
          let period = 2e-9 / ($low_ghz + $high_ghz)
        end
      end
    else
      set toggling = 0
      set output = hold_q
      set settle = 2
      set periods = 4
      if $run = 15
        let period = $fast
      else
        if $run = 16
          let period = $slow
        else
          let period = sqrt($fast * $slow)
        end
      end
    end
  end
  set period = "$&period"
  alterparam f = {1 / $period}
  alterparam toggling = $toggling
  reset
  * an internal step over 1 us let a run with a 1 ms period stop on a timestep too small
  let step = $period / 100
  let stop = ($settle + $periods) * $period
  let longest = min(step, 1e-6)
  tran $&step $&stop 0 $&longest
  linearize v($output)

  * rising crossings of 90 % and falling crossings of 10 % of VDD after the settling periods,
  * over a whole number of output periods, so that a periodic Q gives exactly half as many
  * of each as clock periods
  let first = 100 * $settle
  let last = 100 * ($settle + $periods) - 1
  let above = v($output) gt $top
  let below = v($output) lt $bottom
  let rises = mean(above[$&first, $&last] * (1 - above[$&first - 1, $&last - 1])) * ($&last - $&first + 1)
  let falls = mean(below[$&first, $&last] * (1 - below[$&first - 1, $&last - 1])) * ($&last - $&first + 1)
  let missing = abs(rises - $periods / 2) + abs(falls - $periods / 2)
  let rounded = floor(missing + 0.5)
  set wrong = "$&rounded"
  destroy all

  if $run lt 4
    let name = fixed[$run]
    echo "wrong_mhz_$&name = $wrong"
  end
  if $run = 4
    if $wrong gt 0
      echo "tspc_toggle: it does not divide by two at the low end of the toggle search, $low_ghz GHz"
      set found = 0
    end
  end
  if $run = 5
    if $wrong = 0
      echo "tspc_toggle: it still divides by two at the high end of the toggle search, $high_ghz GHz"
      set found = 0
    end
  end
  if $run gt 5
    if $run lt 15
      let middle = 1e-9 / $period
      if $wrong = 0
        set low_ghz = "$&middle"
      else
        set high_ghz = "$&middle"
      end
    end
  end
  if $run = 14
    if $found = 1
      echo "toggle_ghz = $low_ghz"
    end
    set found = 1
  end
  if $run = 15
    if $wrong gt 0
      echo "tspc_toggle: it does not divide by two at the fast end of the fmin search, $fast s"
      set found = 0
    end
  end
  if $run = 16
    if $wrong = 0
      echo "tspc_toggle: it still divides by two at the slow end of the fmin search, $slow s"
      set found = 0
    end
  end
  if $run gt 16
    if $wrong = 0
      set fast = $period
    else
      set slow = $period
    end
  end
  let next = $run + 1
  set run = "$&next"
end
if $found = 1
  let fmin_mhz = 1e-6 / $fast
  echo "fmin_mhz = $&fmin_mhz"
end

* energy per input period at 1 GHz, from the cell's own supply over 16 periods after 9
alterparam f = 1e9
alterparam toggling = 1
reset
tran 10p 25n 0 10p
linearize
let drawn = -i(vcell)
let energy_fj = mean(drawn[900, 2499]) * supply * 1e-9 * 1e15
echo "energy_fj = $&energy_fj"
.endc
.end
