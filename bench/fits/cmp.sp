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

* Each threshold is a bisection on v(inp) - v(inn) over a window: code 32 in the centre window, codes
* 0 and 63 at a distance from the code-32 threshold, below it for code 0 and above it for code 63.
* When every decision of a bisection went one way, the window's edge on that side is decided as
* well: if the threshold lies beyond it, the window is widened by its own width on that side and
* the bisection runs again on the new part, which holds the same number of steps, so the
* resolution stays the same. After @widenings@ widenings a threshold still outside is reported as
* not bracketed. Decisions only ever change with the window, so a threshold inside the first
* window sees the same decisions as a plain bisection.
set centre = 0
foreach code 32 0 63
  if $code = 32
    set low_edge = "@centre_low@"
    set high_edge = "@centre_high@"
    set steps = @centre_steps@
  else
    if $code = 0
      alter vt5 0
      let edge = $centre - @end_far@
      set low_edge = "$&edge"
      let edge = $centre - @end_near@
      set high_edge = "$&edge"
    else
      foreach bit 0 1 2 3 4 5
        alter vt$bit $supply
      end
      let edge = $centre + @end_near@
      set low_edge = "$&edge"
      let edge = $centre + @end_far@
      set high_edge = "$&edge"
    end
    set steps = @end_steps@
  end
  let width = $high_edge - $low_edge
  set width = "$&width"
  set widenings = 0
  set bracketed = 0
  set searching = 1
  while $searching = 1
    set below = "$low_edge"
    set above = "$high_edge"
    set went_low = 0
    set went_high = 0
    set step = 0
    while $step lt $steps
      let count = $step + 1
      set step = "$&count"
      let middle = 0.5*($below + $above)
      set middle = "$&middle"
      alter vshift $middle
      tran 2p 0.9n 0 2p
      let now = v(out)[length(v(out)) - 1]
      if now gt $half
        set above = "$middle"
        set went_high = 1
      else
        set below = "$middle"
        set went_low = 1
      end
    end
    set side = 0
    if $went_low = 0
      alter vshift $low_edge
      tran 2p 0.9n 0 2p
      let now = v(out)[length(v(out)) - 1]
      if now gt $half
        set side = -1
      end
    end
    if $went_high = 0
      alter vshift $high_edge
      tran 2p 0.9n 0 2p
      let now = v(out)[length(v(out)) - 1]
      if now gt $half
        set side = 0
      else
        set side = 1
      end
    end
    if $side = 0
      set bracketed = 1
      set searching = 0
    else
      if $widenings ge @widenings@
        set searching = 0
      else
        let count = $widenings + 1
        set widenings = "$&count"
        let edge = $low_edge + ($side)*($width)
        set low_edge = "$&edge"
        let edge = $high_edge + ($side)*($width)
        set high_edge = "$&edge"
      end
    end
  end
  let threshold = 0.5*($below + $above)
  if $code = 32
    set centre = "$&threshold"
    echo "cmp_threshold_32 = $centre"
  else
    echo "cmp_threshold_$code = $&threshold"
  end
  echo "cmp_widenings_$code = $widenings"
  echo "cmp_bracketed_$code = $bracketed"
  echo "cmp_window_low_$code = $low_edge"
  echo "cmp_window_high_$code = $high_edge"
end
.endc
.end
