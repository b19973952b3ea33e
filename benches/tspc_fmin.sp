* tspc_fmin: lowest clock frequency of tspc_dff_1, with a second estimate from its hold time

* Q fails when it leaves the band within 10 % of VDD of the stored level at any time from 0.5 ns
* after the capture at t0 = 1.5 ns to 0.2 ns before the next rising edge, or of the level D then
* has from 0.8 ns after that edge. Each run first captures the opposite level at 0.5 ns and must show it on Q from
* 1.2 ns, so the edge at t0 must write. D moves to its second level 0.5 ns after t0, so each
* stored value is held with D at either level.
* fmin_mhz is one over the longest period at which every case holds, found by a log bisection
* between 1 ns and 1 ms in 14 steps. fmin_hold_mhz is 1 / (2 t_hold), a phase being half a period,
* where t_hold is the shortest time Q holds with the clock stopped high or low after t0, in the
* same four cases.

.param level = 1
.param after = 1
.param high = 0.5u
.param low = 0.5u
.param edge = 20p
.csparam vdd = {vdd}

vdd vdd 0 {vdd}
* The points 0.2 ns after the edges from t0 on are breakpoints, which keep the time step short
* while ck switches and kicks QB. Without them the search moves by about 1 %.
vck clk 0 pwl(0 0 0.5e-9 0 {0.5e-9 + edge} {vdd} 1e-9 {vdd} {1e-9 + edge} 0
+ 1.5e-9 0 {1.5e-9 + edge} {vdd} {1.7e-9 + edge} {vdd}
+ {1.5e-9 + high} {vdd} {1.5e-9 + high + edge} 0 {1.7e-9 + high + edge} 0
+ {1.5e-9 + high + low} 0 {1.5e-9 + high + low + edge} {vdd} {1.7e-9 + high + low + edge} {vdd})
vd d 0 pwl(0 {vdd * (1 - level)} 1.1e-9 {vdd * (1 - level)} {1.1e-9 + edge} {vdd * level}
+ 2e-9 {vdd * level} {2e-9 + edge} {vdd * after})

xdut q clk d vdd 0 tspc_dff_1

.control
set noaskquit
set num_threads=1
let band = 0.1 * vdd
set band = "$&band"

* period search
set fast = 1e-9
set slow = 1e-3
set bracket = 1
set count = 0
repeat 16
  if $bracket = 1
    if $count = 0
      set period = $fast
    else
      if $count = 1
        set period = $slow
      else
        let middle = sqrt($fast * $slow)
        set period = "$&middle"
      end
    end
    * an echoed number keeps six digits, so the windows below are taken from the same string
    * as the clock source, never from a second rounded one
    let half = $period / 2
    set half = "$&half"
    let t_step = $period / 200
    set t_step = "$&t_step"
    let t_stop = 5e-9 + $period
    set t_stop = "$&t_stop"
    alterparam high = $half
    alterparam low = $half
    set held = 1
    foreach d_level 1 0
      foreach d_after 1 0
        if $held = 1
          alterparam level = $d_level
          alterparam after = $d_after
          reset
          tran $t_step $t_stop
          let before = (time ge 1.2e-9) * (time le 1.5e-9)
          let inside = (time ge 2e-9) * (time lt 1.3e-9 + $half + $half)
          let later = time ge 2.3e-9 + $half + $half
          let error = abs(v(q) - $d_level * vdd) * inside + abs(v(q) - (1 - $d_level) * vdd) * before
          let error = error + abs(v(q) - $d_after * vdd) * later
          let worst = vecmax(error)
          if worst > $band
            set held = 0
          end
          destroy all
        end
      end
    end
    if $count = 0
      if $held = 0
        echo "tspc_fmin: Q fails at the fast end of the bracket, $fast s"
        set bracket = 0
      end
    else
      if $count = 1
        if $held = 1
          echo "tspc_fmin: Q still holds at the slow end of the bracket, $slow s"
          set bracket = 0
        end
      else
        if $held = 1
          set fast = $period
        else
          set slow = $period
        end
      end
    end
    let next = $count + 1
    set count = "$&next"
  end
end
if $bracket = 1
  let fmin_mhz = 1e-6 / $fast
  echo "fmin_mhz = $&fmin_mhz"
end

* hold time, clock stopped
set span = 0.5e-3
set shortest = 1
foreach stopped_high 1 0
  foreach d_level 1 0
  foreach d_after 1 0
    alterparam after = $d_after
    if $stopped_high = 1
      set start = 1.5e-9
      alterparam high = $span
    else
      set start = 2.5e-9
      alterparam high = 1e-9
    end
    alterparam low = $span
    alterparam level = $d_level

    * coarse over the whole span, then fine up to twice the first failing point
    set until = $span
    set fine = 0
    repeat 2
      let t_step = $until / 1000
      set t_step = "$&t_step"
      let t_stop = $start + $until
      set t_stop = "$&t_stop"
      reset
      tran $t_step $t_stop
      let inside = time ge 2e-9
      let fails = (abs(v(q) - $d_level * vdd) gt $band) * inside
      let first = vecmin(time + (1 - fails)) - $start
      set first = "$&first"
      destroy all
      if $first < $until
        if $fine = 1
          if $first < $shortest
            set shortest = $first
          end
        end
        let until = 2 * $first
        set until = "$&until"
        set fine = 1
      else
        break
      end
    end
  end
  end
end
if $shortest < $span
  let fmin_hold_mhz = 1e-6 / (2 * $shortest)
  echo "fmin_hold_mhz = $&fmin_hold_mhz"
else
  echo "tspc_fmin: Q holds for all of $span s with the clock stopped"
end
.endc

.end
