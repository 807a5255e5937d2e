* fit: offset at trim 32 and trim step of the calibration comparator, swap low
@setup@

* Gear at 2 ps and the shunt keep every decision and its operating point converging, as in the
* comparator's block bench. Each operating point starts from the last decision's regenerated state
* and needs gmin stepping, so noopiter goes there at once.
.options method=gear reltol=1e-4 rshunt=1e10 noopiter

* supplies and controls, trim at code 32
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

* one decision: 0.2 ns of precharge, then 0.7 ns of evaluation read at its end
Vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p 0.98n 1.5n)

* inputs about VDD/2
Vshift shift 0 0
Binp inp 0 v = {vdd/2} + 0.5*v(shift)
Binn inn 0 v = {vdd/2} - 0.5*v(shift)

Xcmp inp inn clk swap t0 t1 t2 t3 t4 t5 th out vdd vss cmp cw={cw}

.control
op
let half = 0.5*v(vdd)
let supply = v(vdd)
set half = "$&half"
set supply = "$&supply"

* Each threshold is a bisection on v(inp) - v(inn). Codes 0 and 63 are searched at a distance
* from the code-32 threshold, below it for code 0 and above it for code 63.
set below = "@centre_low@"
set above = "@centre_high@"
repeat @centre_steps@
  let middle = 0.5*($below + $above)
  set middle = "$&middle"
  alter vshift $middle
  tran 2p 0.9n 0 2p
  let now = v(out)[length(v(out)) - 1]
  if now gt $half
    set above = "$middle"
  else
    set below = "$middle"
  end
end
let centre = 0.5*($below + $above)
set centre = "$&centre"
echo "cmp_threshold_32 = $centre"

foreach code 0 63
  if $code = 0
    alter vt5 0
    let edge = $centre - @end_far@
    set below = "$&edge"
    let edge = $centre - @end_near@
    set above = "$&edge"
  else
    foreach bit 0 1 2 3 4 5
      alter vt$bit $supply
    end
    let edge = $centre + @end_near@
    set below = "$&edge"
    let edge = $centre + @end_far@
    set above = "$&edge"
  end
  repeat @end_steps@
    let middle = 0.5*($below + $above)
    set middle = "$&middle"
    alter vshift $middle
    tran 2p 0.9n 0 2p
    let now = v(out)[length(v(out)) - 1]
    if now gt $half
      set above = "$middle"
    else
      set below = "$middle"
    end
  end
  let threshold = 0.5*($below + $above)
  echo "cmp_threshold_$code = $&threshold"
end
.endc
.end
