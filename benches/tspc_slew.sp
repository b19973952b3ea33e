* tspc_slew: @cell@ clocked by rail-to-rail ramps at the CLK max_transition of its Liberty

* CLK comes straight from the source, with no driving cell. Each ramp lasts the largest CLK
* max_transition of the committed Liberty files (@slew@ ns, from @library@) over 0.6, because
* their slews run from 20 to 80 % of VDD, and each rail is held 1 ns, as in the toggle check of
* lutrim char. Q drives 5 fF. A run divides by two when, over 16 clock periods from the third
* on, Q rises through 90 % of VDD 8 times and falls through 10 % 8 times. wrong is how many
* crossings are missing or extra. wrong_past is the same at @past@ ns, the next slew of lutrim
* char's grid, which lutrim hand reads as a second judge of where the bound lies.

.param slew = @slew@n
.param ramp = {slew / 0.6}
.param flat = 1n
.param period = {2 * (ramp + flat)}
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {flat} {ramp} {ramp} {flat} {period})
xdut q clk vdd 0 @cell@
cq q 0 5f

.control
set noaskquit
set num_threads=1
let top = 0.9 * supply
set top = "$&top"
let bottom = 0.1 * supply
set bottom = "$&bottom"
compose slews values @slew@ @past@

set run = 0
repeat 2
  let ns = slews[$run]
  set ns = "$&ns"
  alterparam slew = {$ns * 1e-9}
  reset
  let ramp = $ns * 1e-9 / 0.6
  let period = 2 * (ramp + 1e-9)
  let step = period / 200
  let stop = 18 * period
  tran $&step $&stop 0 10p
  linearize v(q)

  * the same crossing count as the toggle bench, over a whole number of output periods
  let above = v(q) gt $top
  let below = v(q) lt $bottom
  let rises = mean(above[400, 3599] * (1 - above[399, 3598])) * 3200
  let falls = mean(below[400, 3599] * (1 - below[399, 3598])) * 3200
  let missing = abs(rises - 8) + abs(falls - 8)
  let rounded = floor(missing + 0.5)
  set wrong = "$&rounded"
  destroy all
  if $run = 0
    echo "wrong = $wrong"
  else
    echo "wrong_past = $wrong"
  end
  let run = $run + 1
  set run = "$&run"
end
echo "clk_slew_ns = @slew@"
echo "past_slew_ns = @past@"
.endc
.end
