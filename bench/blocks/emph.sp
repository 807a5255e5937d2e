* emph: static emphasis shares of both driver sides into the loop's junction, every rise and fall code
.include ../../cells/predrv.sp
.include ../../cells/unit.sp
.include ../../cells/keeper.sp
.include ../../lane/drv.sp
.param vdd=0.7 rscale=1 cscale=1
.csparam vddc={vdd}

* Operating points of these states do not all converge at ff, so one transient steps through the
* loop states and a second one through the open-pad states, as the dline bench steps through its
* codes. The control section writes the input waveforms, so the sources below only set the start.
* The open pads settle more slowly (about 110 ps at tt), so their states hold longer.
.param hold=250p holdopen=600p first=1n ramp=30p
.csparam hold={hold}
.csparam holdopen={holdopen}
.csparam first={first}
.csparam ramp={ramp}

* supply ramps up from zero
vdd vdd 0 pwl(0 0 100p {vdd})
vlow low 0 0

* data levels and code bits, each from a piecewise-constant source through a kit inverter
vm_in m_in 0 pwl(0 0 1n 0)
vmb_in mb_in 0 pwl(0 0 1n 0)
vmd_in md_in 0 pwl(0 0 1n 0)
vmdb_in mdb_in 0 pwl(0 0 1n 0)
vrise0_in rise0_in 0 pwl(0 0 1n 0)
vrise1_in rise1_in 0 pwl(0 0 1n 0)
vrise2_in rise2_in 0 pwl(0 0 1n 0)
vrise3_in rise3_in 0 pwl(0 0 1n 0)
vfall0_in fall0_in 0 pwl(0 0 1n 0)
vfall1_in fall1_in 0 pwl(0 0 1n 0)
vfall2_in fall2_in 0 pwl(0 0 1n 0)
vfall3_in fall3_in 0 pwl(0 0 1n 0)
Xsrc_m 0 vdd m_in m INVx2_ASAP7_75t_R
Xsrc_mb 0 vdd mb_in mb INVx2_ASAP7_75t_R
Xsrc_md 0 vdd md_in md INVx2_ASAP7_75t_R
Xsrc_mdb 0 vdd mdb_in mdb INVx2_ASAP7_75t_R
Xsrc_rise0 0 vdd rise0_in rise0 INVx2_ASAP7_75t_R
Xsrc_rise1 0 vdd rise1_in rise1 INVx2_ASAP7_75t_R
Xsrc_rise2 0 vdd rise2_in rise2 INVx2_ASAP7_75t_R
Xsrc_rise3 0 vdd rise3_in rise3 INVx2_ASAP7_75t_R
Xsrc_fall0 0 vdd fall0_in fall0 INVx2_ASAP7_75t_R
Xsrc_fall1 0 vdd fall1_in fall1 INVx2_ASAP7_75t_R
Xsrc_fall2 0 vdd fall2_in fall2 INVx2_ASAP7_75t_R
Xsrc_fall3 0 vdd fall3_in fall3 INVx2_ASAP7_75t_R

* every enable on, tog held, cal code 25 on both sides at every corner
Xpredrv m mb md mdb rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3
+ vdd vdd vdd
+ vdd low low vdd vdd low vdd low low vdd vdd low
+ gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3 gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep vdd 0 predrv cw=0.15f

Xdrvp gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep padp vdd 0 drv cw=0.15f
Xdrvn gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep padn vdd 0 drv cw=0.15f

* the loop's junction, opened for the static differential
Rjunction padp padn 50

* Gear integration. Each run starts from zero (uic) and skips the DC operating point.
.option method=gear

.control
let hi = vddc
set fails = 0

* The loop levels settle with a slow tail that the supply alone cannot place. At 0.665 V a 400 ps
* hold left up to 2.4e-4 of the step (ss, passives at 0.8) and at 0.735 V a 250 ps hold 2.6e-4 (ff,
* passives at 1.2), against the 1e-4 allowed. The loop states hold 800 ps below 0.68 V and 400 ps
* above 0.72 V.
let loophold = hold
let openhold = holdopen
if hi < 0.68
  let loophold = 800p
  let openhold = 1n
end
if hi > 0.72
  let loophold = 400p
end

* Loop states: for each code three holds (steady high, steady low, pulse), rise codes 0 to 15 at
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

* Each level is read at the end of its hold. Its drift over the last quarter of the hold must stay
* under 1e-4 of the step between steady high and steady low at the same code, or no figures are
* printed. A failed read keeps its 1e30 and fails the run the same way.
let reading = vector(nloop + nopen)
let drift = vector(nloop + nopen)
foreach part 0 1
  if $part = 0
    let s0 = 0
    let s1 = nloop
    let dwell = loophold
  else
    let s0 = nloop
    let s1 = nloop + nopen
    let dwell = openhold
    alter Rjunction = 1e12
  end

* input waveforms
  let n = 0
  foreach name m mb md mdb rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3
    let wave = vector(4*(s1 - s0))
    let s = s0
    let last = hi*(1 - level[12*s0 + n])
    while s < s1
      let j = s - s0
      let v = hi*(1 - level[12*s + n])
      let wave[4*j] = first + j*dwell
      let wave[4*j+1] = last
      let wave[4*j+2] = first + j*dwell + ramp
      let wave[4*j+3] = v
      let last = v
      let s = s + 1
    end
    let wave[0] = 0
    alter @v{$name}_in[pwl] = [ $&wave ]
    let n = n + 1
  end

  let stop = first + (s1 - s0)*dwell

* A larger step than 2 ps (1 ps at ff) ends in a time step too small inside the kit inverters or
* the predriver at the first code change.
  if hi > 0.72
    tran 1p $&stop 0 1p uic
  else
    tran 1p $&stop 0 2p uic
  end
  let dv = v(padp) - v(padn)

* level at the end of each hold, and its drift over the last quarter
  let s = s0
  while s < s1
    let tend = first + (s - s0 + 1)*dwell - 1p
    let tearly = tend - dwell/4
    let x = 1e30
    let y = 1e30
    meas tran x find dv at=$&tend
    meas tran y find dv at=$&tearly
    if x ge 1e29
      let nf = $fails + 1
      set fails = $&nf
    end
    if y ge 1e29
      let nf = $fails + 1
      set fails = $&nf
    end
    let reading[s] = x
    let drift[s] = abs(x - y)
    let s = s + 1
  end
end

* rise share (I_rpulse - I_high)/(I_high - I_low) at fall code 0 (group 0), then fall share
* (I_low - I_fpulse)/(I_high - I_low) at rise code 0 (group 1), of the loop current
let current = reading/50
let share = vector(32)
let worst = 0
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
  let d = vecmax(drift[3*i,3*i+2])/abs(reading[3*i] - reading[3*i+1])
  if d gt worst
    let worst = d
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
  let d = vecmax(drift[s,s+1])/abs(reading[s] - reading[s+1])
  if d gt worst
    let worst = d
  end
  let k = k + 1
end
echo static differentials $&static
echo largest drift in the last quarter of a hold $&worst of the step

if worst ge 1e-4
  let nf = $fails + 1
  set fails = $&nf
  echo emph: a level had not settled to 1e-4 of its step
end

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
  echo emph: $fails failed readings or unsettled levels, no figures
end
* ngspice's CPU time over every analysis of this run, for the bench's time-out
rusage time
.endc
.end
