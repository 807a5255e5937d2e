* cmp: offset in both input orders, trim step and reach, decision time of the calibration comparator
.param vdd=0.7 rscale=1 cscale=1

* At a 5 ps step some decisions end in "timestep too small" at the input gates when the x nodes
* meet the tail, and gear at 2 ps with reltol 1e-4 runs through. Each decision's operating point
* starts from the last one's regenerated state, and without the shunt some mismatch samples end
* in NaN there. 1e10 ohm draws 70 pA, against 10 uA in the pair.
.options method=gear reltol=1e-4 rshunt=1e10

* input ramp, off unless a run sets it
.param ramp_from=0 ramp_to=0 ramp_start=0.2n ramp_stop=90.2n

* supplies and controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vswap swap 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}
Vth th 0 0

* Every cycle is 3 ns: 1 ns of evaluation from 0.2 ns on, then 2 ns of precharge. At ss the x nodes
* need more than 0.5 ns to precharge through their one-fin devices, and a shorter low phase carries
* each decision into the next by several mV. The lane's low phase is 40 ns.
Vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 0.98n 3n)

* inputs about VDD/2, difference = ramp + shift
Vramp ramp 0 pwl(0 {ramp_from} {ramp_start} {ramp_from} {ramp_stop} {ramp_to})
Vshift shift 0 0
Binp inp 0 v = {vdd/2} + 0.5*(v(ramp) + v(shift))
Binn inn 0 v = {vdd/2} - 0.5*(v(ramp) + v(shift))

Xcmp inp inn clk swap t0 t1 t2 t3 t4 t5 th out vdd vss cmp cw={cw}

.control
op
let supply = v(vdd)
let half = 0.5*supply
set supply = "$&supply"
set half = "$&half"
set failed = "0"

* offset in both orders
* The difference ramps from -1.5 to +1.5 mV, 0.1 mV a cycle over 31 decisions, and each decision is
* read at the end of its evaluation, 1.19 ns + k * 3 ns on the 2 ps grid. With swap low out
* turns high where v(inp) - v(inn) + offset crosses zero, and with swap high it turns low where
* v(inp) - v(inn) - offset does. The threshold is placed by the count of decisions on the low
* side, which a stray decision near it moves by one step at most, and the number of changes along
* the ramp is printed (1 for a clean step).
alterparam ramp_from = -1.5m
alterparam ramp_to = 1.5m
foreach order 0 1
  reset
  let swapped = $order*$supply
  alter vswap $&swapped
  tran 2p 91.2n 0 2p
  linearize v(out)
  let lows = 0
  let changes = 0
  let before = 0
  let k = 0
  while k < 31
    let now = v(out)[595 + 1500*k]
    let state = (now gt $half)
    if $order = 1
      let state = 1 - state
    end
    let lows = lows + 1 - state
    if k > 0
      let changes = changes + (state ne before)
    end
    let before = state
    let k = k + 1
  end
  if lows > 0
    if lows < 31
      let threshold = -1.5m + (lows - 0.5)*0.1m
    else
      let threshold = 0
      let failed = $failed + 1
      set failed = "$&failed"
    end
  else
    let threshold = 0
    let failed = $failed + 1
    set failed = "$&failed"
  end
  set threshold$order = "$&threshold"
  set changes$order = "$&changes"
end
let offset = -1e3*$threshold0
let swapped_offset = 1e3*$threshold1
let order_mean = 0.5e3*($threshold0 + $threshold1)
echo "offset_mv = $&offset"
echo "offset_swapped_mv = $&swapped_offset"
echo "order_mean_error_mv = $&order_mean"
echo "offset_ramp_changes = $changes0"
echo "offset_swapped_ramp_changes = $changes1"

* threshold at every trim code
* Each code is a bisection on single decisions, code 0 over a wide window and every later code
* from 1.2 mV below to 3.6 mV above the one before it, which shows any step outside that window.
alterparam ramp_from = 0
alterparam ramp_to = 0
reset
alter vswap 0
foreach bit 0 1 2 3 4 5
  alter vt$bit 0
end
set below = "-0.15"
set above = "0"
repeat 13
  let middle = 0.5*($below + $above)
  set middle = "$&middle"
  alter vshift $middle
  tran 2p 1.2n 0 2p
  let now = v(out)[length(v(out)) - 1]
  if now gt $half
    set above = "$middle"
  else
    set below = "$middle"
  end
end
let threshold = 0.5*($below + $above)
set reach_low = "$&threshold"
set previous = "$&threshold"
set low_step = "1"
set high_step = "-1"
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$supply
    alter vt$bit $&level
    let rest = floor(rest/2)
  end
  let edge = $previous - 1.2m
  set below = "$&edge"
  let edge = $previous + 3.6m
  set above = "$&edge"
  repeat 6
    let middle = 0.5*($below + $above)
    set middle = "$&middle"
    alter vshift $middle
    tran 2p 1.2n 0 2p
    let now = v(out)[length(v(out)) - 1]
    if now gt $half
      set above = "$middle"
    else
      set below = "$middle"
    end
  end
  let threshold = 0.5*($below + $above)
  let step = threshold - $previous
  let low = $low_step*(step ge $low_step) + step*(step lt $low_step)
  let high = $high_step*(step le $high_step) + step*(step gt $high_step)
  set low_step = "$&low"
  set high_step = "$&high"
  set previous = "$&threshold"
end
let reach = 1e3*($previous - $reach_low)
let lsb = reach/63
let low = 1e3*$low_step
let high = 1e3*$high_step
let reach_low = 1e3*$reach_low
let reach_high = 1e3*$previous
echo "trim_range_mv = $&reach"
echo "trim_lsb_mv = $&lsb"
echo "trim_min_step_mv = $&low"
echo "trim_max_step_mv = $&high"
echo "trim_reach_low_mv = $&reach_low"
echo "trim_reach_high_mv = $&reach_high"

* decision time at 1 mV beyond the threshold, from a 20 mV decision the other way
* The difference steps in the precharge after the first decision, and the second one is timed
* from the clock's mid-supply crossing at 3.21 ns.
* The reset puts every source back to code 32 and swap low.
set slowest = "0"
foreach way 1 -1
  let from = $threshold0 - ($way)*20m
  let to = $threshold0 + ($way)*1m
  alterparam ramp_from = $&from
  alterparam ramp_to = $&to
  alterparam ramp_start = 2.2n
  alterparam ramp_stop = 2.22n
  reset
  tran 2p 4.2n 0 2p
  linearize v(out)
  let delay = -1
  let k = 1601
  while k < 2100
    if delay < 0
      let now = v(out)[k] - $half
      let before = v(out)[k - 1] - $half
      if now*before le 0
        if before ne 0
          let delay = (k - 1 + before/(before - now))*2p - 3.21n
        end
      end
    end
    let k = k + 1
  end
  if delay le 0
    let failed = $failed + 1
    set failed = "$&failed"
  end
  let slowest = $slowest*($slowest ge delay) + delay*(delay gt $slowest)
  set slowest = "$&slowest"
end
let slowest = 1e12*$slowest
echo "decision_ps = $&slowest"
echo "failed_measurements = $failed"
.endc
.end
