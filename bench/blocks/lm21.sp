* lm21: set-up and hold of the d0 and d1 latches against ck2's rise, at the cell's pins
.include ../../cells/lm21.sp
.include ../../cells/mux41.sp
.param vdd=0.7 rscale=1 cscale=1
.options method=gear vntol=1e-5 abstol=1e-10

* Rise a takes the set-up edges and rise b, one ck2 period later, the hold edges. Each lead puts a
* data edge that far ahead of rise a, and each lag that far after rise b, both at the sources.
.param rise_a=1n rise_b=1.5n
.param lead_d0_rise=150p lead_d0_fall=150p lead_d1_rise=150p lead_d1_fall=150p
.param lag_d0_rise=150p lag_d0_fall=150p lag_d1_rise=150p lag_d1_fall=150p
.csparam half={vdd/2}

* supplies ramp from zero and the run starts with uic, as in the serialiser bench
Vdd vdd 0 pwl(0 0 100p {vdd})
Ven en 0 pwl(0 0 100p {vdd})

* ck2 and ck2b through the kit x4 buffer, rising at 0.5, 1.0 and 1.5 ns
Vck2s ck2s 0 pulse(0 {vdd} 495p 10p 10p 240p 500p)
Xbck2 0 vdd ck2s ck2 BUFx4_ASAP7_75t_R
Vck2bs ck2bs 0 pulse({vdd} 0 495p 10p 10p 240p 500p)
Xbck2b 0 vdd ck2bs ck2b BUFx4_ASAP7_75t_R
Cwire_ck2 ck2 0 {cw*cscale}
Cwire_ck2b ck2b 0 {cw*cscale}

* data through kit inverters, so each source carries the complement
Vs_rise0 s_rise0 0 pwl(0 {vdd} {rise_a-lead_d0_rise-5p} {vdd} {rise_a-lead_d0_rise+5p} 0
+ {rise_b+lag_d0_fall-5p} 0 {rise_b+lag_d0_fall+5p} {vdd})
Xi_rise0 0 vdd s_rise0 d_rise0 INVx2_ASAP7_75t_R
Vs_fall0 s_fall0 0 pwl(0 0 {rise_a-lead_d0_fall-5p} 0 {rise_a-lead_d0_fall+5p} {vdd}
+ {rise_b+lag_d0_rise-5p} {vdd} {rise_b+lag_d0_rise+5p} 0)
Xi_fall0 0 vdd s_fall0 d_fall0 INVx2_ASAP7_75t_R
Vs_rise1 s_rise1 0 pwl(0 {vdd} {rise_a-lead_d1_rise-5p} {vdd} {rise_a-lead_d1_rise+5p} 0
+ {rise_b+lag_d1_fall-5p} 0 {rise_b+lag_d1_fall+5p} {vdd})
Xi_rise1 0 vdd s_rise1 d_rise1 INVx2_ASAP7_75t_R
Vs_fall1 s_fall1 0 pwl(0 0 {rise_a-lead_d1_fall-5p} 0 {rise_a-lead_d1_fall+5p} {vdd}
+ {rise_b+lag_d1_rise-5p} {vdd} {rise_b+lag_d1_rise+5p} 0)
Xi_fall1 0 vdd s_fall1 d_fall1 INVx2_ASAP7_75t_R

* four cells on one clock pair, as in lm84
* The other input of each cell holds the complement of the tested bit, so q must switch at every
* half period that it is read in.
Xrise0 d_rise0 0 ck2 ck2b en q_rise0 vdd 0 lm21 cw={cw}
Xfall0 d_fall0 vdd ck2 ck2b en q_fall0 vdd 0 lm21 cw={cw}
Xrise1 0 d_rise1 ck2 ck2b en q_rise1 vdd 0 lm21 cw={cw}
Xfall1 vdd d_fall1 ck2 ck2b en q_fall1 vdd 0 lm21 cw={cw}

* loads, a mux41 retimer's input with its master open and the route to it
Xload_rise0 q_rise0 0 vdd m_rise0 vdd 0 mux41_dff cw={cw}
Xload_fall0 q_fall0 0 vdd m_fall0 vdd 0 mux41_dff cw={cw}
Xload_rise1 q_rise1 0 vdd m_rise1 vdd 0 mux41_dff cw={cw}
Xload_fall1 q_fall1 0 vdd m_fall1 vdd 0 mux41_dff cw={cw}
Cwire_rise0 q_rise0 0 {cw*cscale}
Cwire_fall0 q_fall0 0 {cw*cscale}
Cwire_rise1 q_rise1 0 {cw*cscale}
Cwire_fall1 q_fall1 0 {cw*cscale}

.control
* cases in order: set-up of d0 rise, d0 fall, d1 rise, d1 fall, then hold of the same four
setplot const
let pass_bound = 150p*unitvec(8)
let fail_bound = -100p*unitvec(8)
let figure = 0*unitvec(8)
let loose_ok = 0*unitvec(8)
let tight_ok = 0*unitvec(8)
let broken = 0
let run = 0

* Run 0 holds every edge at its passing bound and run 1 at its failing one, and each later run
* halves every case's interval, to 0.49 ps after nine halvings.
repeat 11
  if run = 0
    let try = pass_bound
  else
    if run = 1
      let try = fail_bound
    else
      let try = 0.5*(pass_bound + fail_bound)
    end
  end
  let k = 0
  foreach name lead_d0_rise lead_d0_fall lead_d1_rise lead_d1_fall lag_d0_rise lag_d0_fall lag_d1_rise lag_d1_fall
    let value = try[k]
    alterparam $name = $&value
    let k = k + 1
  end
  reset
  tran 1p 1.95n 0 1p uic

  * edges at half the supply at the cell's pins, sentinels left by a failed measure
  foreach name rise_a rise_b e_rise0_a e_fall0_a e_rise1_a e_fall1_a e_rise0_b e_fall0_b e_rise1_b e_fall1_b
    let $name = -1
  end
  foreach name q_rise0_a q_fall0_a q_rise1_a q_fall1_a q_rise0_b q_fall0_b q_rise1_b q_fall1_b
    let $name = -1
  end
  meas tran rise_a when v(ck2)=$&half rise=2
  meas tran rise_b when v(ck2)=$&half rise=3
  meas tran e_rise0_a when v(d_rise0)=$&half rise=1 td=300p
  meas tran e_fall0_a when v(d_fall0)=$&half fall=1 td=300p
  meas tran e_rise1_a when v(d_rise1)=$&half rise=1 td=300p
  meas tran e_fall1_a when v(d_fall1)=$&half fall=1 td=300p
  meas tran e_rise0_b when v(d_rise0)=$&half fall=1 td=300p
  meas tran e_fall0_b when v(d_fall0)=$&half rise=1 td=300p
  meas tran e_rise1_b when v(d_rise1)=$&half fall=1 td=300p
  meas tran e_fall1_b when v(d_fall1)=$&half rise=1 td=300p

  * q is read 115 ps into the half period that carries the bit: mux41's retimers take it on k270's
  * rise, which the serializer bench puts 115, 139 and 152 ps after ck2's rise at lm84 at ss, tt
  * and ff, and the earliest of these leaves q the least time to settle.
  let read_d0_a = rise_a + 115p
  let read_d1_a = rise_a + 365p
  let read_d0_b = rise_b + 115p
  let read_d1_b = rise_b + 365p
  meas tran q_rise0_a find v(q_rise0) at=$&read_d0_a
  meas tran q_fall0_a find v(q_fall0) at=$&read_d0_a
  meas tran q_rise1_a find v(q_rise1) at=$&read_d1_a
  meas tran q_fall1_a find v(q_fall1) at=$&read_d1_a
  meas tran q_rise0_b find v(q_rise0) at=$&read_d0_b
  meas tran q_fall0_b find v(q_fall0) at=$&read_d0_b
  meas tran q_rise1_b find v(q_rise1) at=$&read_d1_b
  meas tran q_fall1_b find v(q_fall1) at=$&read_d1_b

  let valid = (rise_a gt 0)*(rise_b gt 0)
  foreach name e_rise0_a e_fall0_a e_rise1_a e_fall1_a e_rise0_b e_fall0_b e_rise1_b e_fall1_b
    let valid = valid*($name gt 0)
  end
  foreach name q_rise0_a q_fall0_a q_rise1_a q_fall1_a q_rise0_b q_fall0_b q_rise1_b q_fall1_b
    let valid = valid*($name gt -0.5)
  end
  if valid = 0
    let broken = broken + 1
  end

  * bit kept, and the edge's time from ck2's rise at the pins
  let passed = vector(8)
  let passed[0] = q_rise0_a gt half
  let passed[1] = q_fall0_a lt half
  let passed[2] = q_rise1_a gt half
  let passed[3] = q_fall1_a lt half
  let passed[4] = q_fall0_b lt half
  let passed[5] = q_rise0_b gt half
  let passed[6] = q_fall1_b lt half
  let passed[7] = q_rise1_b gt half
  let pin = vector(8)
  let pin[0] = rise_a - e_rise0_a
  let pin[1] = rise_a - e_fall0_a
  let pin[2] = rise_a - e_rise1_a
  let pin[3] = rise_a - e_fall1_a
  let pin[4] = e_fall0_b - rise_b
  let pin[5] = e_rise0_b - rise_b
  let pin[6] = e_fall1_b - rise_b
  let pin[7] = e_rise1_b - rise_b

  if run = 0
    let loose_ok = passed
  end
  if run = 1
    let tight_ok = 1 - passed
  end
  let figure = passed*pin + (1 - passed)*figure
  let pass_bound = passed*try + (1 - passed)*pass_bound
  let fail_bound = passed*fail_bound + (1 - passed)*try
  let run = run + 1
end

* A case whose bounds did not bracket its failure, or any run with a failed measure, prints no
* figure, so its rows fail.
setplot const
let ok = loose_ok*tight_ok*(broken = 0)
let figure_ps = 1e12*figure
let k = 0
foreach name lm21_setup_d0_rise_ps lm21_setup_d0_fall_ps lm21_setup_d1_rise_ps lm21_setup_d1_fall_ps lm21_hold_d0_rise_ps lm21_hold_d0_fall_ps lm21_hold_d1_rise_ps lm21_hold_d1_fall_ps
  let value = figure_ps[k]
  let flag = ok[k]
  if flag = 1
    echo "$name = $&value"
  else
    echo "lm21: $name not bracketed or not measured, last passing at $&value"
  end
  let k = k + 1
end
let setup_ok = ok[0]*ok[1]*ok[2]*ok[3]
let hold_ok = ok[4]*ok[5]*ok[6]*ok[7]
let setup = vecmax(figure_ps[0,3])
let hold = vecmax(figure_ps[4,7])
if setup_ok = 1
  echo "lm21_setup_ps = $&setup"
end
if hold_ok = 1
  echo "lm21_hold_ps = $&hold"
end
echo "lm21 runs with a failed measure: $&broken"
.endc
.end
