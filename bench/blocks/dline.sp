* dline: emphasis pulse width t_d at the unit gates of both sides, every td code
.include ../../cells/dline.sp
.include ../../cells/edge.sp
.include ../../cells/predrv.sp
.include ../../cells/unit.sp
.include ../../cells/keeper.sp
.include ../../lane/drv.sp
.param vdd=0.7 rscale=1 cscale=1

* One transient steps through every code. Code k holds for one window (600 ps), with a rising data
* edge at its start and a falling one 300 ps later, and its bits change 150 ps before the next
* window, when the line holds no edge. The bits ramp over 30 ps, so the switched loads share their
* charge gently. The line's code inverters are minimum size, so at ss a load switched in 100 ps
* before an edge was not yet fully on and shortened that pulse by 2.4 ps.
.param window=600p first=500p lead=150p
.csparam window={window}
.csparam first={first}
.csparam half={vdd/2}
.csparam vddc={vdd}
* cw, the wire load on every local net, comes from the configuration's setting in bench/wire/
.csparam wire_load_ff={cw*1e15}

* supply ramps up from zero, as the lane's does
vdd vdd 0 pwl(0 0 100p {vdd})
vlow low 0 0

* ser and serb from ideal edges through kit inverters
vserb_in serb_in 0 pulse({vdd} 0 {first} 10p 10p {window/2-10p} {window})
vser_in ser_in 0 pulse(0 {vdd} {first} 10p 10p {window/2-10p} {window})
Xsrc_ser 0 vdd serb_in ser INVx2_ASAP7_75t_R
Xsrc_serb 0 vdd ser_in serb INVx2_ASAP7_75t_R

* code bits, one binary count a window
vtd0 td0 0 pulse(0 {vdd} {first+1*window-lead} 30p 30p {1*window-30p} {2*window})
vtd1 td1 0 pulse(0 {vdd} {first+2*window-lead} 30p 30p {2*window-30p} {4*window})
vtd2 td2 0 pulse(0 {vdd} {first+4*window-lead} 30p 30p {4*window-30p} {8*window})
vtd3 td3 0 pulse(0 {vdd} {first+8*window-lead} 30p 30p {8*window-30p} {16*window})
vtd4 td4 0 pulse(0 {vdd} {first+16*window-lead} 30p 30p {16*window-30p} {32*window})

Xdline ser serb td0 td1 td2 td3 td4 serd serdb vdd 0 dline cw={cw}
Xedge ser serb serd serdb m mb md mdb vdd 0 edge cw={cw}

* Every emphasis unit on, tog held, cal code 25 on both sides at every corner. The cal code
* moves the pads only, and the unit gates carry the same data devices at any code.
Xpredrv m mb md mdb vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd
+ vdd low low vdd vdd low vdd low low vdd vdd low
+ gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3 gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep vdd 0 predrv cw={cw}

* both driver sides, pads into the loop's 50 ohm junction
* The bias network and the coupling capacitors are left out: over 20 ns they hold their charge, and
* the pad swing into the junction alone sets the same drain load on the unit outputs.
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
Rjunction padp padn 50

* Gear integration. The run starts from zero (uic) and skips the DC operating point, which needs
* several thousand gmin and source steps here.
.option method=gear

.control
* At ff (the only supply above 0.72 V) a 2 ps largest step ends in a time step too small a few
* hundred picoseconds in, so ff runs at 1 ps. Its longest pulse is under 50 ps and its loads settle
* faster, so its windows are shortened to 350 ps with the bits changing 100 ps ahead. tt and ss run
* at 1.5 ps: at 2 ps the tt run stopped 14.7 ns in, at the same kit inverter that drives ser.
if vddc > 0.72
  alterparam window = 350p
  alterparam lead = 100p
  reset
  let win = 350p
  let stop = first + 32*win
  tran 1p $&stop 0 1p uic
else
  let win = window
  let stop = first + 32*win
  tran 1p $&stop 0 1.5p uic
end

* Every pulse must cover the range on its own, so td_min_ps is the longest code-0 pulse of the
* sixteen and td_max_ps the shortest code-31 pulse. Order: P rise, N rise, P fall, N fall, groups 0 to 3.
set fails = 0
let prev = vector(16)
let lowest = vector(16)
let stepmax = 0
let backward = 0
let pnmax = 0
let spread = 0
let skewmax = 0
let mainpn = 0

let c = 0
while c < 32
  let tr = first + c*win + 25p
  let tf = tr + win/2

* widths at the unit gates
  let width = vector(16) - 1
  let j = 0
  foreach g 0 1 2 3
    let y = -1
    meas tran y trig v(gpr$g) val=$&half fall=1 td=$&tr targ v(gpr$g) val=$&half rise=1 td=$&tr
    let width[j] = y
    let y = -1
    meas tran y trig v(gnr$g) val=$&half rise=1 td=$&tr targ v(gnr$g) val=$&half fall=1 td=$&tr
    let width[j+4] = y
    let y = -1
    meas tran y trig v(gpf$g) val=$&half rise=1 td=$&tf targ v(gpf$g) val=$&half fall=1 td=$&tf
    let width[j+8] = y
    let y = -1
    meas tran y trig v(gnf$g) val=$&half fall=1 td=$&tf targ v(gnf$g) val=$&half rise=1 td=$&tf
    let width[j+12] = y
    let j = j + 1
  end
  if vecmin(width) le 0
    let n = $fails + 1
    set fails = $&n
    echo code $&c: a pulse width measure failed
  end
  let width = width*1e12

* steps, direction, side and group spread
  if c = 0
    let lowest = width
  else
    let d = vecmax(abs(width - prev))
    if d gt stepmax
      let stepmax = d
    end
    let backward = backward + mean((width - prev) lt 0)*16
  end
  let prev = width
  let sides = vector(8)
  let sides[0] = width[0] - width[4]
  let sides[1] = width[1] - width[5]
  let sides[2] = width[2] - width[6]
  let sides[3] = width[3] - width[7]
  let sides[4] = width[8] - width[12]
  let sides[5] = width[9] - width[13]
  let sides[6] = width[10] - width[14]
  let sides[7] = width[11] - width[15]
  let d = vecmax(abs(sides))
  if d gt pnmax
    let pnmax = d
  end
  let d = vecmax(width) - vecmin(width)
  if d gt spread
    let spread = d
  end

* main edge against each pulse start at the unit gates
  let tm = -1
  let tn = -1
  meas tran tm when v(gpm)=$&half fall=1 td=$&tr
  meas tran tn when v(gnm)=$&half rise=1 td=$&tr
  let s = abs(tm - tn)
  if s gt mainpn
    let mainpn = s
  end
  foreach g 0 1 2 3
    let tp = -1
    meas tran tp when v(gpr$g)=$&half fall=1 td=$&tr
    let s = abs(tp - tm)
    if s gt skewmax
      let skewmax = s
    end
    let tp = -1
    meas tran tp when v(gnr$g)=$&half rise=1 td=$&tr
    let s = abs(tp - tn)
    if s gt skewmax
      let skewmax = s
    end
  end
  let tm = -1
  let tn = -1
  meas tran tm when v(gpm)=$&half rise=1 td=$&tf
  meas tran tn when v(gnm)=$&half fall=1 td=$&tf
  let s = abs(tm - tn)
  if s gt mainpn
    let mainpn = s
  end
  foreach g 0 1 2 3
    let tp = -1
    meas tran tp when v(gpf$g)=$&half rise=1 td=$&tf
    let s = abs(tp - tm)
    if s gt skewmax
      let skewmax = s
    end
    let tp = -1
    meas tran tp when v(gnf$g)=$&half fall=1 td=$&tf
    let s = abs(tp - tn)
    if s gt skewmax
      let skewmax = s
    end
  end
  echo code $&c width $&width
  let c = c + 1
end

echo wire_load_ff = $&wire_load_ff
if $fails = 0
  let tdmin = vecmax(lowest)
  let tdmax = vecmin(width)
  let skewmax = skewmax*1e12
  let mainpn = mainpn*1e12
  echo td_min_ps = $&tdmin
  echo td_max_ps = $&tdmax
  echo td_step_ps = $&stepmax
  echo nonmonotonic = $&backward
  echo td_side_diff_ps = $&pnmax
  echo td_spread_ps = $&spread
  echo main_pulse_skew_ps = $&skewmax
  echo main_pn_skew_ps = $&mainpn
else
  echo dline: $fails codes without a full set of pulse widths, no t_d figures
end
* ngspice's CPU time over every analysis of this run, for the bench's time-out
rusage time
.endc
.end
