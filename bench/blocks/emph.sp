* emph: static emphasis shares of both driver sides into the loop's junction, every rise and fall code
.include ../../cells/predrv.sp
.include ../../cells/unit.sp
.include ../../cells/keeper.sp
.include ../../lane/drv.sp
.param vdd=0.7 rscale=1 cscale=1
.csparam vddc={vdd}
* cw, the wire load on every local net, comes from the configuration's setting in bench/wire/
.csparam wire_load_ff={cw*1e15}

vdd vdd 0 {vdd}
vlow low 0 0

* data levels and code bits, set for each state by the control section
vm m 0 0
vmb mb 0 0
vmd md 0 0
vmdb mdb 0 0
vrise0 rise0 0 0
vrise1 rise1 0 0
vrise2 rise2 0 0
vrise3 rise3 0 0
vfall0 fall0 0 0
vfall1 fall1 0 0
vfall2 fall2 0 0
vfall3 fall3 0 0

* every enable on, tog held, cal code 25 on both sides at every corner
Xpredrv m mb md mdb rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3
+ vdd vdd vdd
+ vdd low low vdd vdd low vdd low low vdd vdd low
+ gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3 gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep vdd 0 predrv cw={cw}

Xdrvp gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep padp vdd 0 drv cw={cw}
Xdrvn gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep padn vdd 0 drv cw={cw}

* the loop's junction, opened for the static differential
Rjunction padp padn 50

* Gear integration, for the transient operating point
.option method=gear

.control
let hi = vddc

* Each state is its own operating point, and the control section sets the sources for it. The
* direct Newton start fails and gmin stepping takes about 2000 iterations, so ngspice goes
* straight to source stepping. At ff source stepping failed from the first state until rshunt put
* 100 pS on every node, probably for the nodes between two off devices, which float at -5 C. Where
* an operating point still fails, ngspice's transient operating point takes over: 2 ns at 1 ps from
* zero, with the sources ramped over the first 100 ps.
option rshunt=1e10
optran 0 0 1 1p 2n 100p

* At -5 C and 0.665 V (the crossed corner ss_cold) source stepping failed on most states, and each
* transient fallback took about 20 s. There gmin stepping goes first, about 6 s a state.
if $temp < 10
  if hi < 0.7
    optran 0 1 1 1p 2n 100p
  end
end

* Loop states: for each code three states (steady high, steady low, pulse), rise codes 0 to 15 at
* fall code 0 (group 0), then fall codes 0 to 15 at rise code 0 (group 1). Open-pad states: steady
* high and steady low at (rise, fall) = (0,0), (15,0), (0,15), (15,15). Inputs in source order:
* m mb md mdb rise0..3 fall0..3.
let nloop = 96
let nopen = 8
let level = vector(12*(nloop + nopen))
let s = 0
while s < nloop
  let g = floor(s/48)
  let c = floor(s/3) % 16
  let p = s % 3
  let mm = (p eq 0) + (p eq 2)*(1 - g)
  let mdd = (p eq 0) + (p eq 2)*g
  let level[12*s] = mm
  let level[12*s+1] = 1 - mm
  let level[12*s+2] = mdd
  let level[12*s+3] = 1 - mdd
  let b = 0
  while b < 4
    let bit = floor(c/2^b) % 2
    let level[12*s+4+b] = bit*(1 - g)
    let level[12*s+8+b] = bit*g
    let b = b + 1
  end
  let s = s + 1
end
while s < nloop + nopen
  let k = floor((s - nloop)/2)
  let mm = ((s - nloop) % 2) eq 0
  let level[12*s] = mm
  let level[12*s+1] = 1 - mm
  let level[12*s+2] = mm
  let level[12*s+3] = 1 - mm
  let b = 0
  while b < 4
    let level[12*s+4+b] = k % 2
    let level[12*s+8+b] = floor(k/2)
    let b = b + 1
  end
  let s = s + 1
end

* one operating point a state
* A failed operating point leaves no plot to read, so its reading keeps 1e30 and no figures are
* printed.
let reading = vector(nloop + nopen)*0 + 1e30
let s = 0
while s < nloop + nopen
  if s = nloop
    alter Rjunction = 1e12
  end
  let n = 0
  foreach name m mb md mdb rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3
    let lvl = hi*level[12*s + n]
    alter v{$name} = $&lvl
    let n = n + 1
  end
  op
  let reading[s] = v(padp) - v(padn)
  destroy all
  let s = s + 1
end
set fails = 0
let s = 0
while s < nloop + nopen
  if reading[s] ge 1e29
    let nf = $fails + 1
    set fails = $&nf
  end
  let s = s + 1
end

* rise share (I_rpulse - I_high)/(I_high - I_low) at fall code 0 (group 0), then fall share
* (I_low - I_fpulse)/(I_high - I_low) at rise code 0 (group 1), of the loop current
let current = reading/50
let share = vector(32)
let i = 0
while i < 32
  let ihigh = current[3*i]
  let ilow = current[3*i+1]
  let ipulse = current[3*i+2]
  if i < 16
    let share[i] = 100*(ipulse - ihigh)/(ihigh - ilow)
  else
    let share[i] = 100*(ilow - ipulse)/(ihigh - ilow)
  end
  let i = i + 1
end

let back = 0
let rise_step = 0
let fall_step = 0
let i = 1
while i < 16
  let d = share[i] - share[i-1]
  if abs(d) gt rise_step
    let rise_step = abs(d)
  end
  let back = back + (d lt 0)
  let d = share[16+i] - share[15+i]
  if abs(d) gt fall_step
    let fall_step = abs(d)
  end
  let back = back + (d lt 0)
  let i = i + 1
end
let rise = share[0,15]
let fall = share[16,31]
echo rise shares $&rise
echo fall shares $&fall

* static differential of the open pads, mean of steady high and steady low, at (rise, fall) =
* (0,0), (15,0), (0,15), (15,15)
let static = vector(4)
let k = 0
while k < 4
  let s = nloop + 2*k
  let static[k] = 0.5*(reading[s] + reading[s+1])
  let k = k + 1
end
echo static differentials $&static

echo wire_load_ff = $&wire_load_ff
if $fails = 0
  let spread = 1000*(vecmax(static) - vecmin(static))
  let rise_max = share[15]
  let fall_max = share[31]
  let rise_min = abs(share[0])
  let fall_min = abs(share[16])
  echo rise_max_pct = $&rise_max
  echo fall_max_pct = $&fall_max
  echo rise_min_pct = $&rise_min
  echo fall_min_pct = $&fall_min
  echo rise_step_pct = $&rise_step
  echo fall_step_pct = $&fall_step
  echo nonmonotonic = $&back
  echo static_spread_mv = $&spread
else
  echo emph: $fails failed operating points, no figures
end
* ngspice's CPU time over every analysis of this run, for the bench's time-out
rusage time
.endc
.end
