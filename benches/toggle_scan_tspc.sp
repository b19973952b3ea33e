* toggle_scan_tspc: toggle rate of tspc_div2_1 by a plain scan with a sine input, a second simulation for toggle_ghz

* The driver and load of the tspc_toggle search, with sg13g2_inv_1 fed by a full-swing sine from
* 7 GHz down in 0.1 GHz steps (40 at most). A step passes when, over 16 input periods after 9,
* Q rises through 90 % of VDD and falls through 10 % of VDD once for every two rising crossings
* of CLK through half of VDD, with the crossings counted on the simulated nodes.
* toggle_scan_ghz is the first frequency that passes.

.param fin = 7g
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vsource ck 0 sin({0.5 * vdd} {0.5 * vdd} {fin})
xdriver clk ck vdd 0 sg13g2_inv_1
xdut q clk vdd 0 tspc_div2_1
cq q 0 5f

.control
set noaskquit
set num_threads=1
let top = 0.9 * supply
set top = "$&top"
let half = 0.5 * supply
set half = "$&half"
let bottom = 0.1 * supply
set bottom = "$&bottom"
set f_try = 7e9
set f_pass = 0
repeat 40
  if $f_pass = 0
    let t_step = 1 / (100 * $f_try)
    let t_from = 9 / $f_try
    let t_stop = 25 / $f_try
    alterparam fin = $f_try
    reset
    tran $&t_step $&t_stop $&t_from
    let count = length(time)
    let high = v(clk) gt $half
    let clock_rises = mean((high[1,count - 1] - high[0,count - 2]) gt 0) * (count - 1)
    let high = v(q) gt $top
    let output_rises = mean((high[1,count - 1] - high[0,count - 2]) gt 0) * (count - 1)
    let low = v(q) lt $bottom
    let output_falls = mean((low[1,count - 1] - low[0,count - 2]) gt 0) * (count - 1)
    if abs(clock_rises - 2 * output_rises) lt 0.5 & abs(clock_rises - 2 * output_falls) lt 0.5
      set f_pass = $f_try
    else
      let f_next = $f_try - 0.1e9
      set f_try = "$&f_next"
    end
    destroy all
  end
end
if $f_pass = 0
  echo "toggle_scan_tspc: no step from 7 GHz down to 3.1 GHz divides by two"
else
  let toggle_scan_ghz = $f_pass / 1e9
  echo "toggle_scan_ghz = $&toggle_scan_ghz"
end
.endc
.end
