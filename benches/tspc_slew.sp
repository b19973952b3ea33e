* tspc_slew: @cell@ clocked by rail-to-rail ramps at the CLK max_transition of its Liberty

* CLK comes straight from the source, with no driving cell. Each ramp lasts the largest CLK
* max_transition of the committed Liberty files (@slew@ ns, from @library@) over 0.6, because
* their slews run from 20 to 80 % of VDD, and each rail is held 1 ns, as in the toggle check of
* lutrim char. Q drives 5 fF. The run divides by two when, over 16 clock periods from the third
* on, Q rises through 90 % of VDD 8 times and falls through 10 % 8 times. wrong is how many
* crossings are missing or extra.

.param slew = @slew@n
.param ramp = {slew / 0.6}
.param flat = 1n
.param period = {2 * (ramp + flat)}
.csparam supply = {vdd}
.csparam period = {period}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {flat} {ramp} {ramp} {flat} {period})
xdut q clk vdd 0 @cell@
cq q 0 5f

.control
set noaskquit
set num_threads=1
let top = 0.9 * supply
let bottom = 0.1 * supply
let step = period / 200
let stop = 18 * period
tran $&step $&stop 0 10p
linearize v(q)

* the same crossing count as the toggle bench, over a whole number of output periods
let first = 400
let last = 3599
let above = v(q) gt top
let below = v(q) lt bottom
let rises = mean(above[$&first, $&last] * (1 - above[$&first - 1, $&last - 1])) * ($&last - $&first + 1)
let falls = mean(below[$&first, $&last] * (1 - below[$&first - 1, $&last - 1])) * ($&last - $&first + 1)
let missing = abs(rises - 8) + abs(falls - 8)
let wrong = floor(missing + 0.5)
echo "clk_slew_ns = @slew@"
echo "wrong = $&wrong"
.endc
.end
