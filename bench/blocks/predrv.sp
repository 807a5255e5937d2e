* predrv: gate edges, P/N and main/pulse skew at the unit gates, charge per UI, power
* PRBS7 at 16 Gb/s through kit inverters into predrv, both driver sides as its load
.include ../../lane/drv.sp
.param vdd=0.7 rscale=1 cscale=1
.param tpulse=25p
.param rise=1 fall=1 togon=1

* supplies
* The DC operating point does not converge at ff or with slow devices cold (every node NaN after
* gmin and source stepping), so the supplies ramp up from zero and the transient starts there (uic).
Vpre vddpre 0 pwl(0 0 100p {vdd})
Vdrv vdddrv 0 pwl(0 0 100p {vdd})
Vsrc vddsrc 0 pwl(0 0 100p {vdd})
Vmid mid 0 pwl(0 0 100p {vdd/2})

* PRBS7 (x^7 + x^6 + 1) clocked at the bit rate
Vcntl cntl 0 0.5
aclock cntl clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[16e9 16e9] duty_cycle=0.5 init_phase=180
+ rise_delay=0.1p fall_delay=0.1p)
afeedback [s6 s7] s0 xor
ashift1 s0 clk NULL NULL s1 NULL flop
ashift2 s1 clk NULL NULL s2 NULL flop
ashift3 s2 clk NULL NULL s3 NULL flop
ashift4 s3 clk NULL NULL s4 NULL flop
ashift5 s4 clk NULL NULL s5 NULL flop
ashift6 s5 clk NULL NULL s6 NULL flop
ashift7 s6 clk NULL NULL s7 NULL flop
.model xor d_xor(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)

* tog flips in every UI whose data does not change
Vtogon togonv 0 {togon}
atogon [togonv] [togen] adc
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
ahold [s6 s7] hold xnor
.model xnor d_xnor(rise_delay=1p fall_delay=1p)
aflip [hold togen] flip and
anext [togbit flip] tognext xor
atog tognext clk NULL NULL togbit NULL flop

* main level and its copy delayed by tpulse, all outputs through one gate delay
adelay s7 late pulsedelay
.model pulsedelay d_buffer(rise_delay={tpulse} fall_delay={tpulse})
amdrive s7 mdrive inv
ambdrive s7 mbdrive buf
amddrive late mddrive inv
amdbdrive late mdbdrive buf
atogdrive togbit togdrive inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model buf d_buffer(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)

* ideal 10 ps edges, then kit inverters as source impedance
* Unknown bits start at 0 V. At mid-supply every large predrv stage starts in crowbar and the
* transient stops at once with a time step too small.
adac [mdrive mbdrive mddrive mdbdrive togdrive]
+ [mideal mbideal mdideal mdbideal togideal] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
Xsm 0 vddsrc mideal msrc INVx2_ASAP7_75t_R
Xsmb 0 vddsrc mbideal mbsrc INVx2_ASAP7_75t_R
Xsmd 0 vddsrc mdideal mdsrc INVx2_ASAP7_75t_R
Xsmdb 0 vddsrc mdbideal mdbsrc INVx2_ASAP7_75t_R
Xstog 0 vddsrc togideal togsrc INVx2_ASAP7_75t_R
Cw_m msrc 0 {cw*cscale}
Cw_mb mbsrc 0 {cw*cscale}
Cw_md mdsrc 0 {cw*cscale}
Cw_mdb mdbsrc 0 {cw*cscale}
Cw_tog togsrc 0 {cw*cscale}

* input current sense
Vsm msrc m 0
Vsmb mbsrc mb 0
Vsmd mdsrc md 0
Vsmdb mdbsrc mdb 0
Vstog togsrc tog 0

* codes: emphasis all on or all off, cal code 25 on both sides, every group enabled
Vrise0 rise0 0 {vdd*rise}
Vrise1 rise1 0 {vdd*rise}
Vrise2 rise2 0 {vdd*rise}
Vrise3 rise3 0 {vdd*rise}
Vfall0 fall0 0 {vdd*fall}
Vfall1 fall1 0 {vdd*fall}
Vfall2 fall2 0 {vdd*fall}
Vfall3 fall3 0 {vdd*fall}
Von on 0 {vdd}
Vpcal0 pcal0 0 {vdd}
Vpcal1 pcal1 0 0
Vpcal2 pcal2 0 0
Vpcal3 pcal3 0 {vdd}
Vpcal4 pcal4 0 {vdd}
Vpcal5 pcal5 0 0
Vncal0 ncal0 0 {vdd}
Vncal1 ncal1 0 0
Vncal2 ncal2 0 0
Vncal3 ncal3 0 {vdd}
Vncal4 ncal4 0 {vdd}
Vncal5 ncal5 0 0

* device under test
Xdut m mb md mdb rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 on on on
+ pcal0 pcal1 pcal2 pcal3 pcal4 pcal5 ncal0 ncal1 ncal2 ncal3 ncal4 ncal5
+ gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3 gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep vddpre 0 predrv cw={cw}
Xdummy tog rise0 rise1 rise2 rise3 fall0 fall1 fall2 fall3 on vddpre 0 balance cw={cw}

* both driver sides, pads into 50 ohm to mid-supply
Xdrvp gpm gpr0 gpr1 gpr2 gpr3 gpf0 gpf1 gpf2 gpf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep padp vdddrv 0 drv cw={cw}
Xdrvn gnm gnr0 gnr1 gnr2 gnr3 gnf0 gnf1 gnf2 gnf3
+ pum0 pum1 pum2 pum3 pum4 pum5 pum6 pdm0 pdm1 pdm2 pdm3 pdm4 pdm5 pdm6
+ pur0 pur1 pur2 pur3 pur4 pur5 pur6 pdr0 pdr1 pdr2 pdr3 pdr4 pdr5 pdr6
+ puf0 puf1 puf2 puf3 puf4 puf5 puf6 pdf0 pdf1 pdf2 pdf3 pdf4 pdf5 pdf6
+ keep padn vdddrv 0 drv cw={cw}
Rpadp padp mid 50
Rpadn padn mid 50

.tran 1p 8.6n 0 2p uic

.control
* UI windows start just before the data edges reach predrv
let ui = 62.5e-12
let t0 = 9*ui + 8e-12
let bits = 127
let tend = t0 + bits*ui
let failed = 0

* pass 0 emphasis on and tog on, pass 1 emphasis off, pass 2 also tog off
let pass = 0
while pass < 3
  if pass = 1
    alterparam rise = 0
    alterparam fall = 0
    reset
  end
  if pass = 2
    alterparam togon = 0
    reset
  end
  run

* the supply starts at zero, so its level is its largest value
  let vsup = vecmax(v(vddpre))
  let vh = vsup/2
  let v10 = 0.1*vsup
  let v90 = 0.9*vsup

* power over one PRBS7 period
  meas tran ipre avg i(vpre) from=$&t0 to=$&tend
  meas tran idrv avg i(vdrv) from=$&t0 to=$&tend
  let ppre = -ipre*vsup*1e3
  let pdrv = -idrv*vsup*1e3

* leg enables at cal code 25, every group on
  if pass = 0
    let enerr = 0
    foreach x pum1 pum2 pum5 pdm0 pdm3 pdm4 pdm6 pur1 pur2 pur5 pdr0 pdr3 pdr4 pdr6 puf1 puf2 puf5 pdf0 pdf3 pdf4 pdf6
      meas tran vx find v($x) at=$&tend
      let enerr = enerr + (vx lt 0.9*vsup)
    end
    foreach x pum0 pum3 pum4 pum6 pdm1 pdm2 pdm5 pur0 pur3 pur4 pur6 pdr1 pdr2 pdr5 puf0 puf3 puf4 puf6 pdf1 pdf2 pdf5 keep
      meas tran vx find v($x) at=$&tend
      let enerr = enerr + (vx gt 0.1*vsup)
    end
    echo "enable_level_errors = $&enerr"
  end

* input load, charge over each input's first rising edge
  if pass = 0
    foreach x m mb md mdb tog
      let tx = -1
      meas tran tx when v($x)=$&vh rise=1 td=$&t0
      let failed = failed + (tx lt 0)
      let tqa = tx - 15e-12
      let tqb = tx + 10e-12
      meas tran qx integ i(vs$x) from=$&tqa to=$&tqb
      let cx = qx/vsup*1e15
      echo "cin_{$x}_ff = $&cx"
    end
  end

  let qdata = 0
  let qquiet = 0
  let qdatamax = 0
  let qdatamin = 1
  let qquietmax = 0
  let qquietmin = 1
  let ddata = 0
  let dquiet = 0
  let ndata = 0
  let nquiet = 0
  let edgemax = 0
  let edgemin = 1
  let pnmax = 0
  let pnownmax = 0
  let mpmax = -1
  let mpmin = 1
  let wdmax = -1
  let wdmin = 1

  let k = 0
  while k < bits
    let ta = t0 + k*ui
    let tb = ta + ui
    let tmid = ta + 0.5*ui
    let tprev = ta - 0.5*ui
    meas tran vnow find v(m) at=$&tmid
    meas tran vold find v(m) at=$&tprev
    meas tran qk integ i(vpre) from=$&ta to=$&tb
    meas tran qd integ i(vdrv) from=$&ta to=$&tb
    let qk = -qk
    let qd = -qd

* charge per UI, split by whether the data moved
    if (vnow - vh)*(vold - vh) < 0
      let qdata = qdata + qk
      let ddata = ddata + qd
      let ndata = ndata + 1
      let qdatamax = qdatamax*(qdatamax ge qk) + qk*(qk gt qdatamax)
      let qdatamin = qdatamin*(qdatamin le qk) + qk*(qk lt qdatamin)
    else
      let qquiet = qquiet + qk
      let dquiet = dquiet + qd
      let nquiet = nquiet + 1
      let qquietmax = qquietmax*(qquietmax ge qk) + qk*(qk gt qquietmax)
      let qquietmin = qquietmin*(qquietmin le qk) + qk*(qk lt qquietmin)
    end

* gate timing on every data edge, emphasis on
    if pass = 0
      if (vnow - vh)*(vold - vh) < 0
        if vnow > vh
          set grp = r
          set pl = fall
          set pt = rise
          set nl = rise
          set nt = fall
        else
          set grp = f
          set pl = rise
          set pt = fall
          set nl = fall
          set nt = rise
        end

* main pair, P side from mb, N side from m
        let tpi = -1
        let tni = -1
        let tpo = -1
        let tno = -1
        meas tran tpi when v(mb)=$&vh $pl=1 td=$&ta
        meas tran tni when v(m)=$&vh $nl=1 td=$&ta
        meas tran tpo when v(gpm)=$&vh $pl=1 td=$&ta
        meas tran tno when v(gnm)=$&vh $nl=1 td=$&ta
        let failed = failed + (tpi lt 0) + (tni lt 0) + (tpo lt 0) + (tno lt 0)
        let dmain = 0.5*(tpo - tpi + tno - tni)
        let pn = abs(tpo - tno)
        let pnmax = pnmax*(pnmax ge pn) + pn*(pn gt pnmax)
        let pn = abs(tpo - tno - tpi + tni)
        let pnownmax = pnownmax*(pnownmax ge pn) + pn*(pn gt pnownmax)
        let e10 = -1
        let e90 = -1
        meas tran e10 when v(gpm)=$&v10 $pl=1 td=$&ta
        meas tran e90 when v(gpm)=$&v90 $pl=1 td=$&ta
        let failed = failed + (e10 lt 0) + (e90 lt 0)
        let edge = abs(e90 - e10)
        let edgemax = edgemax*(edgemax ge edge) + edge*(edge gt edgemax)
        let edgemin = edgemin*(edgemin le edge) + edge*(edge lt edgemin)
        let e10 = -1
        let e90 = -1
        meas tran e10 when v(gnm)=$&v10 $nl=1 td=$&ta
        meas tran e90 when v(gnm)=$&v90 $nl=1 td=$&ta
        let failed = failed + (e10 lt 0) + (e90 lt 0)
        let edge = abs(e90 - e10)
        let edgemax = edgemax*(edgemax ge edge) + edge*(edge gt edgemax)
        let edgemin = edgemin*(edgemin le edge) + edge*(edge lt edgemin)

* emphasis pairs of the edge's own kind
        foreach g 0 1 2 3
          let tpi = -1
          let tpie = -1
          let tni = -1
          let tnie = -1
          let tpo = -1
          let tpoe = -1
          let tno = -1
          let tnoe = -1
* side P's pulse starts from mb and ends from md, side N's from m and mdb
          meas tran tpi when v(mb)=$&vh $pl=1 td=$&ta
          meas tran tpie when v(md)=$&vh $pt=1 td=$&ta
          meas tran tni when v(m)=$&vh $nl=1 td=$&ta
          meas tran tnie when v(mdb)=$&vh $nt=1 td=$&ta
          meas tran tpo when v(gp$grp$g)=$&vh $pl=1 td=$&ta
          meas tran tpoe when v(gp$grp$g)=$&vh $pt=1 td=$&ta
          meas tran tno when v(gn$grp$g)=$&vh $nl=1 td=$&ta
          meas tran tnoe when v(gn$grp$g)=$&vh $nt=1 td=$&ta
          let failed = failed + (tpi lt 0) + (tpie lt 0) + (tni lt 0) + (tnie lt 0)
          let failed = failed + (tpo lt 0) + (tpoe lt 0) + (tno lt 0) + (tnoe lt 0)
          let pn = abs(tpo - tno)
          let pnmax = pnmax*(pnmax ge pn) + pn*(pn gt pnmax)
          let pn = abs(tpoe - tnoe)
          let pnmax = pnmax*(pnmax ge pn) + pn*(pn gt pnmax)
          let pn = abs(tpo - tno - tpi + tni)
          let pnownmax = pnownmax*(pnownmax ge pn) + pn*(pn gt pnownmax)
          let pn = abs(tpoe - tnoe - tpie + tnie)
          let pnownmax = pnownmax*(pnownmax ge pn) + pn*(pn gt pnownmax)
          let mp = 0.5*(tpo - tpi + tno - tni) - dmain
          let mpmax = mpmax*(mpmax ge mp) + mp*(mp gt mpmax)
          let mpmin = mpmin*(mpmin le mp) + mp*(mp lt mpmin)
          let wd = (tpoe - tpo) - (tpie - tpi)
          let wdmax = wdmax*(wdmax ge wd) + wd*(wd gt wdmax)
          let wdmin = wdmin*(wdmin le wd) + wd*(wd lt wdmin)
          let wd = (tnoe - tno) - (tnie - tni)
          let wdmax = wdmax*(wdmax ge wd) + wd*(wd gt wdmax)
          let wdmin = wdmin*(wdmin le wd) + wd*(wd lt wdmin)
          let e10 = -1
          let e90 = -1
          meas tran e10 when v(gp$grp$g)=$&v10 $pl=1 td=$&ta
          meas tran e90 when v(gp$grp$g)=$&v90 $pl=1 td=$&ta
          let failed = failed + (e10 lt 0) + (e90 lt 0)
          let edge = abs(e90 - e10)
          let edgemax = edgemax*(edgemax ge edge) + edge*(edge gt edgemax)
          let edgemin = edgemin*(edgemin le edge) + edge*(edge lt edgemin)
          let e10 = -1
          let e90 = -1
          meas tran e10 when v(gp$grp$g)=$&v10 $pt=1 td=$&ta
          meas tran e90 when v(gp$grp$g)=$&v90 $pt=1 td=$&ta
          let failed = failed + (e10 lt 0) + (e90 lt 0)
          let edge = abs(e90 - e10)
          let edgemax = edgemax*(edgemax ge edge) + edge*(edge gt edgemax)
          let edgemin = edgemin*(edgemin le edge) + edge*(edge lt edgemin)
          let e10 = -1
          let e90 = -1
          meas tran e10 when v(gn$grp$g)=$&v10 $nl=1 td=$&ta
          meas tran e90 when v(gn$grp$g)=$&v90 $nl=1 td=$&ta
          let failed = failed + (e10 lt 0) + (e90 lt 0)
          let edge = abs(e90 - e10)
          let edgemax = edgemax*(edgemax ge edge) + edge*(edge gt edgemax)
          let edgemin = edgemin*(edgemin le edge) + edge*(edge lt edgemin)
          let e10 = -1
          let e90 = -1
          meas tran e10 when v(gn$grp$g)=$&v10 $nt=1 td=$&ta
          meas tran e90 when v(gn$grp$g)=$&v90 $nt=1 td=$&ta
          let failed = failed + (e10 lt 0) + (e90 lt 0)
          let edge = abs(e90 - e10)
          let edgemax = edgemax*(edgemax ge edge) + edge*(edge gt edgemax)
          let edgemin = edgemin*(edgemin le edge) + edge*(edge lt edgemin)
        end
      end
    end
    let k = k + 1
  end

  let qdata = qdata/ndata*1e15
  let qquiet = qquiet/nquiet*1e15
  let ddata = ddata/ndata*1e15
  let dquiet = dquiet/nquiet*1e15
  let qdatamax = qdatamax*1e15
  let qdatamin = qdatamin*1e15
  let qquietmax = qquietmax*1e15
  let qquietmin = qquietmin*1e15
  let qimb = qdata - qquiet

  if pass = 0
    let edgemax = edgemax*1e12
    let edgemin = edgemin*1e12
    let pnmax = pnmax*1e12
    let pnownmax = pnownmax*1e12
    let mpmax = mpmax*1e12
    let mpmin = mpmin*1e12
    let wdmax = wdmax*1e12
    let wdmin = wdmin*1e12
    echo "data_edges = $&ndata"
    echo "gate_edge_max_ps = $&edgemax"
    echo "gate_edge_min_ps = $&edgemin"
    echo "pn_skew_max_ps = $&pnmax"
    echo "pn_skew_own_max_ps = $&pnownmax"
    echo "main_pulse_skew_max_ps = $&mpmax"
    echo "main_pulse_skew_min_ps = $&mpmin"
    echo "pulse_width_change_max_ps = $&wdmax"
    echo "pulse_width_change_min_ps = $&wdmin"
    echo "failed_measurements = $&failed"
    echo "power_mw = $&ppre"
    echo "q_data_ui_fc = $&qdata"
    echo "q_tog_ui_fc = $&qquiet"
    echo "q_imbalance_fc = $&qimb"
    echo "drv_power_mw = $&pdrv"
    echo "drv_q_data_ui_fc = $&ddata"
    echo "drv_q_quiet_ui_fc = $&dquiet"
  end
  if pass = 1
    echo "noemph_power_mw = $&ppre"
    echo "noemph_q_data_ui_fc = $&qdata"
    echo "noemph_q_tog_ui_fc = $&qquiet"
    echo "noemph_q_imbalance_fc = $&qimb"
    echo "noemph_q_data_ui_min_fc = $&qdatamin"
    echo "noemph_q_data_ui_max_fc = $&qdatamax"
    echo "noemph_q_tog_ui_min_fc = $&qquietmin"
    echo "noemph_q_tog_ui_max_fc = $&qquietmax"
  end
  if pass = 2
    echo "notog_power_mw = $&ppre"
    echo "notog_q_data_ui_fc = $&qdata"
    echo "notog_q_quiet_ui_fc = $&qquiet"
    echo "notog_q_imbalance_fc = $&qimb"
  end
  let pass = pass + 1
end
.endc

.end
