# Gilda

Gilda is transmit-lane IP for a short-reach multimode optical engine: a 16 Gb/s NRZ VCSEL driver on
the ASAP7 predictive 7 nm kit, pre-layout, for a supply of 0.665 to 0.735 V and -5 to 95 C. A
32-bit word at 500 MHz is serialised to 16 Gb/s and sent by a differential push-pull stage of
series-terminated inverter slices to a wire-bonded VCSEL, through 200 pF module coupling
capacitors. The stage carries asymmetric edge pre-emphasis, in which the rising and the falling
edges each get their own boost, with a pulse width t_d set by a switched-load delay line. This is
the form y = a - C·|a(1 - z^-alpha)| of "A Differential Push-Pull Voltage Mode Driver for
Vertical-Cavity Surface Emitting Laser" (Section 3.1), with an independent coefficient for each
edge.

The lane trains itself. Its SystemVerilog logic (`rtl/`) brings the lane up, calibrates the
impedance codes and searches the emphasis codes on a real-number model of the lane (`model/`),
fitted from the corner's transistors each time the bench runs. The transistor lane then runs with
the codes read back from the logic's registers, and the model runs on the same bits so that the two
eyes can be compared. The calibration itself also runs on transistors, in its own bench, over 30
mismatch samples at each corner. `signoff/pending` lists every open item.

## Block diagram

```
 APB (pclk 25..200 MHz) ─► gilda_regs (codes, banks per rate, status) ─► gilda_zcal ─► pcal ncal trim
 host word 32b, txidle (wclk) ─► gilda_prbs ─► gilda_ser32to8 (ckw) ─► d[7:0] 2 Gb/s
 gilda_ctrl (wclk: traffic, idle, wake, drain, rate) ─► en, on_main on_rise on_fall on_dummy, code bank
 ──────────────────────────────────────── transistors ────────────────────────────────────────
 d0..d7 ──► lm84 (4 x lm21, 2:1 latch-mux on ck2) ── q0..q3 4 Gb/s
 ck0/90/180/270 4 GHz ─► ckbuf ─► div2 (reset from por, synchronised to k0) ─► ck2, ck2b, ckw
                           └────► mux41 (retimers, quarter-rate 4:1) ─► ser, serb, tog
 ser ─► dline (td, 5 bits) ─► serd ─► edge ─► m, md (main level and its delayed copy, + complements)
 m md, rise[3:0] fall[3:0], on_* ─► predrv: level tapers, pulse formed in the last stage,
                                     code and group enables, keep = !on_main
 tog, rise[3:0] fall[3:0], on_dummy ─► balance: tapers into unit data gates, segments on the codes
 predrv ─► drv side P: main 32u | rise 1,2,4,8u | fall 1,2,4,8u | keeper ─► pad P
       └─► drv side N: the complements                                  ─► pad N
 pad ─ 150 fF ─ 300 pH ─ 200 pF ─ VCSEL 50 ohm || 300 fF ─ 200 pF ─ 300 pH ─ pad
 VCSEL junction current ─► rate-equation optics ─► equivalent VCSEL current (the eye)
 VDD ─ 1 nH ─ vdd_die, vss_die ─ 1 nH ─ ground, 50 pF on die (decap, 40 pF direct, 10 pF damped)
```

## Results

Every figure below comes from one CI run of commit 3f3f9b7 (`.ci/run` on a clean clone, empty
HOME, with the locked limits beside it for the lock check), which runs `signoff run
signoff/gilda.toml`.
The bench column names the bench of that run. Transistor figures come from the schematic netlist,
because nothing analog on ASAP7 is drawn, with 381 compared bits a corner, and a transistor run proves no
low error rate. Model figures come from the model fitted at the same corner in the same run, and a
rate from the model is an estimate under the stated noise (20 uA rms at the optical output and
0.3 ps rms on each phase edge). The flow figures come from the routed logic with its extracted
SPEF, timed with the kit's slow and fast Liberty. Limits are the specification's, and a row marked
"ss" or "tt" is judged at that corner only. The codes are the ones the logic trained on the model at
each corner and read back from its registers.

| row (limit) | bench | from | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors at the eye centre (0) | lane | schematic | 0 of 381 | 0 of 381 | 0 of 381 |
| eye height, equivalent VCSEL current (at least 2.0 mA, ss) | lane | schematic | 4.45 mA | 3.82 mA | 4.76 mA |
| eye width at the threshold (at least 0.6 UI, ss) | lane | schematic | 0.83 UI | 0.82 UI | 0.83 UI |
| on-die supply ripple, peak to peak (at most 40 mV; stretch 25 mV) | lane | schematic | 17.6 mV | 11.7 mV | 22.1 mV |
| the same in the first and in the last 64-bit window | lane | schematic | 14.7, 17.2 mV | 10.2, 11.2 mV | 21.6, 21.1 mV |
| die common mode against the board, peak to peak (no limit) | lane | schematic | 0.58 mV | 0.61 mV | 0.42 mV |
| energy per bit, clock buffers in, VCSEL bias out (at most 0.9 pJ/b, tt) | lane | schematic | 0.596 pJ/b | 0.515 pJ/b | 0.709 pJ/b |
| of it driver sides, emphasis path with predriver and dummy, clocks with serialiser | lane | schematic | 0.273, 0.314, 0.009 pJ/b | 0.246, 0.261, 0.008 pJ/b | 0.304, 0.395, 0.011 pJ/b |
| sum of the three parts against the total | lane | schematic | -0.05 % | -0.05 % | 0.00 % |
| supply current, bondwires' start from the fits and measured in traffic | lane | schematic | 14.65, 13.63 mA | 13.32, 12.39 mA | 16.57, 15.44 mA |
| supply current in idle, clocks and the emphasis path's static blocks | lane | schematic | 0.108, 0.0015 mA | 0.097, 0.0048 mA | 0.127, 0.0019 mA |
| model eye height on the same bits | lane | model | 4.60 mA | 4.29 mA | 4.84 mA |
| model against transistors on eye height (at most 20 %) | lane | model and schematic | 3.3 % | 12.2 % | 1.7 % |
| trained 16 Gb/s codes rise, fall, td, pcal, ncal | lane | trained on the model | 11, 15, 24, 25, 25 | 11, 15, 16, 40, 38 | 10, 15, 31, 14, 15 |
| trained 8 Gb/s codes rise, fall, td | model | trained on the model | 3, 8, 22 | 8, 9, 17 | 3, 8, 29 |
| output impedance after calibration, worst of the mismatch run and of both states (at most 12 %) | zcal | schematic | 2.80 % | 5.75 % | 3.45 % |
| of it all units alike, and the lane's own steady states | zcal | schematic | 1.79, 2.80 % | 2.81, 5.75 % | 3.45, 3.17 % |
| mismatch samples (at least 30), calibration failures | zcal | schematic | 30, 0 | 31, 0 | 30, 0 |
| two input orders apart, offset left after the trim (aims under 2 and under 1 code) | zcal | schematic | 2, 0.31 codes | 2, 0.43 codes | 1, 0.23 codes |
| samples on the codes with the smallest error, judged on the worse of the all-units and lane-state figures at each code (best_worst_of_both_samples) | zcal | schematic | 28 of 30 | 2 of 31 | 12 of 30 |
| the same judged on the lane's own steady states alone (best_lane_states_samples) and on all units alone (best_all_units_samples) | zcal | schematic | 10, 1 of 30 | 0, 4 of 31 | 3, 12 of 30 |
| t_d at the unit gates (at most 16 ps, at least 40 ps) | dline | schematic | 8.75 to 57.6 ps | 13.0 to 80.1 ps | 6.94 to 44.6 ps |
| largest t_d step (at most 4 ps), steps backwards (0) | dline | schematic | 1.79 ps, 0 | 2.49 ps, 0 | 1.42 ps, 0 |
| largest rise and fall emphasis (at least 40 %) | emph | schematic | 46.6, 46.6 % | 46.6, 46.6 % | 46.7, 46.7 % |
| emphasis at code 0 (at most 2.5 %), largest step (at most 5 %) | emph | schematic | 0.00, 0.00 %; 3.12, 3.12 % | 0.00, 0.00 %; 3.12, 3.12 % | 0.00, 0.00 %; 3.12, 3.12 % |
| emphasis steps backwards (0) | emph | schematic | 0 | 0 | 0 |
| static differential spread over codes (at most 5 mV, own row) | emph | schematic | 0.021 mV | 0.0003 mV | 0.0013 mV |
| lm21's set-up and hold at ck2's rise, worst of both latches and edges (at most 25 ps and 15 ps, own rows) | lm21 | schematic | 11.0, -6.4 ps | 16.3, -9.7 ps | 8.2, -4.2 ps |
| codes kept over idle | model | model | 1 | 1 | 1 |
| idle to the first host bit and error-free traffic, 16 and 8 Gb/s (at most 32 word clocks) | model | model | 23, 23 | 23, 23 | 23, 23 |
| of it the last wrong bit alone (filler and host words), 16 and 8 Gb/s | model | model | 7, 7 | 7, 7 | 7, 7 |
| eye width at 1e-12 (stretch 0.5 UI) | model | model estimate | 0.77 UI | 0.80 UI | 0.75 UI |

| row (limit) | bench | from | slow | fast |
|---|---|---|---|---|
| setup slack, recovery and output checks among it (at least 0) | flow | routed layout | 48.2 ps | 316.4 ps |
| hold slack, removal and output checks among it (at least 0) | flow | routed layout | 42.6 ps | 16.4 ps |
| recovery and removal slack | flow | routed layout | 242.1, 71.0 ps | 385.0, 30.7 ps |
| d window slack, set-up side and hold side | flow | routed layout | 257.0, 154.5 ps | 367.8, 66.6 ps |
| route violations after detailed route (0) | flow | routed layout | 0 | |
| slew, capacitance and fanout violations (0) | flow | routed layout | 0, 0, 0 | 0, 0, 0 |

The run took 37 minutes on 8 cores and ended SIGNOFF OPEN. The spec check met all 34 items, and
four of the five planted faults were caught. The fifth, the flow without its hold repair, is not
caught, because neither of the flow's hold repairs finds a violation in this logic, and it stays on
the open list ([planted faults](doc/results.md#planted-faults)). The logic bench ran 20 tests with
0 failures, the reset test in Icarus found 0 unknown outputs, and the budget ran on the run's
report with every figure present: a slope-normalised efficiency of 18.0, 19.1 and 16.7 % at tt, ss
and ff with the bias charged at a 2.75 V bias supply ([budget](doc/budget.md)). The three counts
of samples on the best codes judge the found codes against their neighbours one code either side.
On the lane's own steady states alone the found codes are one code low in nearly every sample that
misses, and on all units alone one code high, so they are the best codes only on the worse of the
two figures. That count is low at ss because each side's impedance in the lane's steady states sits
about 4 % above the all-units figure that the calibration centres
([best codes](doc/calibration.md#best-codes)). The 8 Gb/s lane on its own trained codes, the d
window's ends and the doubled wire ran outside CI ([8 Gb/s and the d window](doc/half_rate.md),
[wire load](doc/wire_load.md)).
The notes on these figures, the CPU times and the crossed corners are in [Results in
detail](doc/results.md).

Each bench's time-out (`minutes` in `signoff/gilda.toml`) is at least twice the longest time it
has taken at any corner in a clean-clone CI, and the comment beside it names that run. The flow
ran 377 s of wall time on 3 cores beside the other benches.

| bench | CPU time in the CI of 3f3f9b7, tt / ss / ff | time-out |
|---|---|---|
| lane (ngspice, fits, training, model) | 924 / 900 / 988 s | 120 min |
| model (fits, Verilator builds, training, idle and eye runs) | 371 / 299 / 357 s | 40 min |
| zcal (30 or 31 samples over 4 workers) | 1814 / 2105 / 2013 s | 150 min |
| dline (ngspice analysis time) | 504 / 490 / 491 s | 40 min |
| emph (ngspice analysis time) | 102 / 97 / 212 s | 20 min |
| lm21 (not printed by the deck; 45 / 44 / 44 s in its runs of 390d291) | | 5 min |
| logic, once | 183 s | 10 min |
| reset, once | 0.1 s | 5 min |
| flow, once (the stock flow and both corners' timing) | 679 s | 45 min |

## Running it on a fresh machine

`make lane` runs the lane bench at tt, and `make test` runs the unit tests, the whole sign-off and
the budget on its report. Each first runs `bench/deps.sh`, which installs the Debian packages of any
missing tool and then the Python packages in `requirements.txt`.

The project needs `signoff`, the sign-off command installed on these machines. It is the project's
sign-off, and only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the open list. It also needs ngspice 45, the ASAP7 kit under `$PDK_ROOT`,
Verilator 5 and Icarus Verilog 13, Python 3.11 with the packages in `requirements.txt`, and for the
logic's layout OpenROAD, Yosys and KLayout with the stock ORFS flow under `$FLOW_HOME` and
KLayout's Python module in `$PYTHON_EXE`. These come with the machine image, and `bench/deps.sh`
stops with a message where one is missing.

## Documents

- [Datasheet](doc/datasheet.md): the lane for a user who designs it in, pins, registers, modes and
  every row at every corner (generated from one sign-off run)
- [Design](doc/design.md): driver and emphasis, the balancing dummy and the supply decoupling, the
  far end and the optics, the lane bench, the model and its fits, training and idle return
- [Logic](doc/logic.md): modules, bring-up, idle and wake, ports, registers, the logic bench
- [Layout of the logic](doc/flow.md): the flow, its constraints and resets, the flow bench, its
  results and planted faults, and the routed logic
- [Impedance calibration](doc/calibration.md): the replicas and comparator, the calibration in the
  logic, the calibration bench on transistors and its results
- [Results in detail](doc/results.md): notes on the results, CPU time, planted faults, crossed
  corners
- [Crossed corners](doc/crossed.md): every figure of the crossed-corner runs (generated)
- [Doubled wire load](doc/wire_load.md): every row of the analog benches at 0.15 and 0.30 fF of wire (generated)
- [8 Gb/s and the d window](doc/half_rate.md): the 8 Gb/s bank trained on the model, the 8 Gb/s
  lane on it, lm21's set-up and hold and the lane at the window's ends
- [Link and power budget](doc/budget.md): swing, OMA, extinction ratio, energy by part, idle
  current and the power-conversion efficiency (generated)
- [Design failures](doc/failures.md) and the [design review](doc/design_review.rst)
- [The model](model/README.md)

## Tools and commands

| command | what it does |
|---|---|
| `make deps` | installs what a fresh machine lacks (`bench/deps.sh`): the Debian packages of a missing tool, then the packages in `requirements.txt` |
| `make test` | `make deps`, the unit tests of `meas/` and the bench scripts, then `signoff run signoff/gilda.toml` (every analog bench at tt, ss and ff, the logic benches and the flow once, the planted faults), then the link and power budget on that run's report, written to `build/budget.md` and failing on any missing figure |
| `make lane` | `make deps`, then the lane bench at tt through `signoff sim`, printing its figures and writing `plots/eye_tt.png` |
| `make model`, `make logic`, `make reset` | the model bench at tt (after `make deps`), the logic bench and the reset test through `signoff sim` |
| `make flow` | the flow bench through `signoff sim`: the logic through the kit's ORFS flow on asap7, its timing at the slow and fast Liberty one at a time, and `doc/routed_logic.png` |
| `make sweep SWEEP=decap` or `SWEEP=dummy` | the lane sweeps of the decap split at ff and of the dummy size at every corner, outside signoff, written to `build/sweep/` |
| `make params` | regenerates `model/params_tt.txt` from the schematic at tt |
| `make training` | the training trace at tt on the committed parameters, `plots/training_tt.png` |
| `make behavioural` | the behavioural lane at tt |
| `make fallscan` | the fall-code scan of the behavioural lane at ss, writing `plots/fallscan_ss.png` |
| `make optics` | the optics and channel-loss plots |
| `make blocks` | the predriver, serialiser, impedance and comparator block benches at tt, outside CI |
| `make zcal` | the calibration bench at tt, ss and ff through `signoff sim`, and `plots/zout_margin.png` |
| `make doubled-wire` | the doubled-wire study: the dline, emph, zcal, model and lane benches at tt, ss and ff with 0.30 fF on every local net (`-D wire=doubled`), one run each into `build/signoff/doubled/`, outside CI, then `doc/wire_load.md` and `plots/wire_margin.png` |
| `make crossed` | the shortest bench of each block at the four crossed corners, outside CI, and `doc/crossed.md` |
| `make half-rate`, `make window` | the lane at 8 Gb/s at tt, ss and ff, and the 16 Gb/s lane with d[7:0] at the late end of its window at ss, the early end at ff and both ends at tt, outside CI (`doc/half_rate.md`) |
| `make budget REPORT=...` | the link and power budget from a sign-off report, `doc/budget.md` |
| `bash flow/run.sh FOLDER` | the logic through the kit's ORFS flow on asap7 alone, every output under FOLDER, on FLOW_CORES cores (3 unless set) |
| `make datasheet REPORT=... COMMIT=... RUN=...` | assembles `doc/datasheet.md` from `doc/datasheet/`, the documents it includes, the open list and the report of a sign-off run made at COMMIT, and says where that commit differs from HEAD |

CI (`.ci/run`) installs make where it is missing, runs `bench/deps.sh` and `make test`, and prints
`signoff/pending`.

The eye plot is the tt eye of the clean-clone CI run of 3f3f9b7, drawn by `bench/lane.py` and copied by `bench/copy_eyes.py`.

![tt eye](plots/eye_tt.png)

## Files

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one hand-written SPICE subcircuit each (ckbuf, div2, lm21, mux41, dline, edge, predrv, balance, unit, keeper, decap, and for the calibration replica, cmp, vref) |
| `lane/` | lm84, one driver side (drv) and the lane top |
| `rtl/` | the logic, synthesisable SystemVerilog, top gilda_logic |
| `model/` | the real-number model, top gilda_model, and its typical parameters |
| `tb/` | SystemVerilog testbenches: logic bench, reset test, training and idle return on the model |
| `flow/` | the logic's ORFS configuration, constraints, post-tree repair, run script and sign-off timing script |
| `bench/` | lane, model, calibration, logic and reset benches, fits, mismatch draws, channel and supply models, behavioural stand-ins, block benches, crossed-corner runner, the wire-load settings in `bench/wire/`, and in `bench/studies/` the configurations of the design studies that CI does not run |
| `meas/` | eye, statistical eye, ripple, energy, output impedance and PRBS code |
| `tests/` | unit tests, their cases and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design, logic, calibration and results notes, design review table, design failures and the crossed-corner table |
| `plots/` | PNG plots, each made by the script named in its section |
