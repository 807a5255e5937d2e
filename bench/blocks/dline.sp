* dline: emphasis pulse width t_d against the td code, with edge
.include ../../cells/dline.sp
.include ../../cells/edge.sp
.param vdd=0.7 rscale=1 cscale=1

* code bits and source pattern, changed by the sweep
.param b0=0 b1=0 b2=0 b3=0 b4=0
.param period=500p
.csparam half={vdd/2}
.csparam vddc={vdd}

* supplies, one per block for its power
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
ved ved 0 {vdd}

* ser and serb from ideal edges through kit inverters
vserb_in serb_in 0 pulse(0 {vdd} 0 10p 10p {period/2-10p} {period})
vser_in ser_in 0 pulse({vdd} 0 0 10p 10p {period/2-10p} {period})
Xsrc_ser 0 vdd serb_in ser INVx2_ASAP7_75t_R
Xsrc_serb 0 vdd ser_in serb INVx2_ASAP7_75t_R

vtd0 td0 0 {vdd*b0}
vtd1 td1 0 {vdd*b1}
vtd2 td2 0 {vdd*b2}
vtd3 td3 0 {vdd*b3}
vtd4 td4 0 {vdd*b4}

Xdline ser serb td0 td1 td2 td3 td4 serd serdb vdl 0 dline cw=0.15f
Xedge ser serb serd serdb m mb rp rpb fp fpb ved 0 edge cw=0.15f

* predriver first stage on every output
Cload_m m 0 1f
Cload_mb mb 0 1f
Cload_rp rp 0 1f
Cload_rpb rpb 0 1f
Cload_fp fp 0 1f
Cload_fpb fpb 0 1f

.tran 1p 1.6n 0 2p

.control
set fails = 0
set wrprev = 0
set wfprev = 0
set tdmin = 1e9
set tdmax = 0
set stepmax = 0
set backward = 0
set risefall = 0
set complement = 0
set skewmax = 0
set skewbad = 0

* one run a code, the third pulse of each kind is measured
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let bit0 = c % 2
  let bit1 = floor(c/2) % 2
  let bit2 = floor(c/4) % 2
  let bit3 = floor(c/8) % 2
  let bit4 = floor(c/16) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  run

  * A failed measure leaves these at -1.
  let wr = -1
  let wf = -1
  let wrb = -1
  let wfb = -1
  let skr = -1
  let skf = -1
  let skbr = -1
  let skbf = -1
  meas tran wr trig v(rp) val=$&half rise=3 targ v(rp) val=$&half fall=3
  meas tran wf trig v(fp) val=$&half rise=3 targ v(fp) val=$&half fall=3
  meas tran wrb trig v(rpb) val=$&half fall=3 targ v(rpb) val=$&half rise=3
  meas tran wfb trig v(fpb) val=$&half fall=3 targ v(fpb) val=$&half rise=3
  meas tran skr trig v(m) val=$&half rise=3 targ v(rp) val=$&half rise=3
  meas tran skf trig v(m) val=$&half fall=3 targ v(fp) val=$&half rise=3
  meas tran skbr trig v(mb) val=$&half fall=3 targ v(rpb) val=$&half fall=3
  meas tran skbf trig v(mb) val=$&half rise=3 targ v(fpb) val=$&half fall=3

  set bad = 0
  if wr le 0
    set bad = 1
  end
  if wf le 0
    set bad = 1
  end
  if wrb le 0
    set bad = 1
  end
  if wfb le 0
    set bad = 1
  end
  if $bad = 1
    let n = $fails + 1
    set fails = $&n
    echo code $code: a pulse width measure failed
  end

  let wrp = wr*1e12
  let wfp = wf*1e12
  if wrp lt $tdmin
    set tdmin = $&wrp
  end
  if wfp lt $tdmin
    set tdmin = $&wfp
  end
  if wrp gt $tdmax
    set tdmax = $&wrp
  end
  if wfp gt $tdmax
    set tdmax = $&wfp
  end
  if c gt 0
    let stepr = wrp - $wrprev
    let stepf = wfp - $wfprev
    let d = abs(stepr)
    if d gt $stepmax
      set stepmax = $&d
    end
    let d = abs(stepf)
    if d gt $stepmax
      set stepmax = $&d
    end
    if stepr lt 0
      let n = $backward + 1
      set backward = $&n
    end
    if stepf lt 0
      let n = $backward + 1
      set backward = $&n
    end
  end
  set wrprev = $&wrp
  set wfprev = $&wfp

  let d = abs(wrp - wfp)
  if d gt $risefall
    set risefall = $&d
  end
  let d = abs(wrb - wr)*1e12
  if d gt $complement
    set complement = $&d
  end
  let d = abs(wfb - wf)*1e12
  if d gt $complement
    set complement = $&d
  end
  foreach name skr skf skbr skbf
    if $name = -1
      set skewbad = 1
    end
    let d = abs($name)*1e12
    if d gt $skewmax
      set skewmax = $&d
    end
  end
  let wrbp = wrb*1e12
  let wfbp = wfb*1e12
  echo code $code rp $&wrp fp $&wfp rpb $&wrbp fpb $&wfbp
end

* power at the longest code with a transition every second bit at 16 Gb/s
alterparam period = 250p
reset
run
let pdl = 1
let ped = 1
meas tran pdl avg i(vdl) from=0.5n to=1.5n
meas tran ped avg i(ved) from=0.5n to=1.5n

if $fails = 0
  echo td_min_ps = $tdmin
  echo td_max_ps = $tdmax
  echo td_step_ps = $stepmax
  echo nonmonotonic = $backward
  echo td_rise_fall_diff_ps = $risefall
  echo td_complement_diff_ps = $complement
else
  echo dline: $fails codes without a full set of pulse widths, no t_d figures
end
if $skewbad = 0
  echo edge_skew_ps = $skewmax
end
if pdl lt 0
  let p = -pdl*vddc*1e3
  echo dline_power_mw = $&p
end
if ped lt 0
  let p = -ped*vddc*1e3
  echo edge_power_mw = $&p
end
.endc
.end
