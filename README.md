# Gilda

Gilda is transmit-lane IP for a short-reach multimode optical engine: a 16 Gb/s NRZ VCSEL driver on
the ASAP7 predictive 7 nm kit, pre-layout, for a supply of 0.665 to 0.735 V and -5 to 95 C. A
32-bit word at 500 MHz is serialised to 16 Gb/s and sent by a differential push-pull stage of
series-terminated inverter slices to a wire-bonded VCSEL, through 200 pF module coupling
capacitors. The stage carries asymmetric edge pre-emphasis: the rising and the falling edges each
get their own boost, with a pulse width t_d set by a switched-load delay line. This is the form
y = a - C·|a(1 - z^-alpha)| of "A Differential Push-Pull Voltage Mode Driver for Vertical-Cavity
Surface Emitting Laser" (Section 3.1), with an independent coefficient for each edge.

This first lane is on transistors from the eight 2 Gb/s streams to the pads. Calibration, the
logic, the real-number model, the 8 Gb/s mode and idle are not built yet; `signoff/pending` lists
every open item.

## Block diagram

```
 d0..d7 2 Gb/s ──► lm84 (4 x lm21, 2:1 latch-mux on ck2) ── q0..q3 4 Gb/s
 ck0/90/180/270 4 GHz ─► ckbuf ─► div2 (reset from por, synchronised to k0) ─► ck2, ck2b, ckw
                           └────► mux41 (retimers on k270/k90, quarter-rate 4:1) ─► ser, serb, tog
 ser ─► dline (td, 5 bits) ─► serd ─► edge: m = ser, rp = ser·!serd, fp = !ser·serd
 m rp fp (+ complements), tog, rise[3:0] fall[3:0] ─► predrv (gating, tapers, balancing dummy)
 predrv ─► drv side P: main 32u | rise 1,2,4,8u | fall 1,2,4,8u ─► pad P
       └─► drv side N: the complements                        ─► pad N
 pad ─ 150 fF ─ 300 pH ─ 200 pF ─ VCSEL 50 ohm || 300 fF ─ 200 pF ─ 300 pH ─ pad
 VCSEL junction current ─► rate-equation optics ─► equivalent VCSEL current (the eye)
 VDD ─ 1 nH ─ vdd_die, vss_die ─ 1 nH ─ ground, 50 pF on die (decap)
```

One block a file: the leaf cells are in `cells/` (ckbuf, div2, lm21, mux41, dline, edge, predrv,
unit, decap) and the levels above in `lane/` (lm84, drv, lane). The far end and the supply are
bench models in `bench/`.

## Results

All figures below come from the schematic netlist (nothing on ASAP7 is drawn), from the run named
in each table. A transistor run proves no low error rate: it gives the bits it compared.

Lane and block benches from `signoff run signoff/gilda.toml` in a CI run (`.ci/run` on a clean
clone) of commit 3281ba5, schematic netlist, 381 compared bits a corner. Limits are the
specification's; a row marked "ss" is judged at the slow corner only, "tt" at the typical corner
only.

| row (limit) | tt | ss | ff |
|---|---|---|---|
| PRBS7 bit errors at the eye centre (0) | 0 of 381 | 0 of 381 | 0 of 381 |
| eye height, equivalent VCSEL current (at least 2.0 mA, ss) | 4.06 mA | 3.37 mA | 4.30 mA |
| eye width at the threshold (at least 0.6 UI, ss) | 0.86 UI | 0.79 UI | 0.86 UI |
| on-die supply ripple, peak to peak (at most 40 mV; stretch 25 mV) | 16.5 mV | 10.2 mV | 26.8 mV |
| energy per bit, clock buffers in, VCSEL bias out (at most 0.9 pJ/b, tt) | 0.386 pJ/b | 0.342 pJ/b | 0.439 pJ/b |
| t_d range (at most 16 ps, at least 40 ps) | 10.4 to 68.4 ps | 13.5 to 108.6 ps | 8.3 to 44.7 ps |
| largest t_d step (at most 4 ps), steps backwards (0) | 2.17 ps, 0 | 3.43 ps, 0 | 1.41 ps, 0 |

The t_d rows come from `bench/blocks/dline.sp` (dline and edge, every code). The eye, ripple and
energy come from one run of the whole lane at each corner with the codes below. At tt the lane
without the balancing dummy (tog held low in a copy) had 27.1 mV of ripple against 16.5 mV with it,
and the same eye. The plot is the tt eye that `bench/lane.py` wrote in an earlier signoff run of the
same circuits, which gave the same tt figures (`make lane` writes the same plot).

![tt eye](plots/eye_tt.png)

In that run the lane took 938 s of ngspice CPU time at tt and 866 s at ss for the power-on start
and 508 bits, about 1.8 s a bit, and 1648 s at ff, where it runs with a 1 ps step. The corners run
side by side, so `make test` took about half an hour on 8 cores.

## How the lane is run

`bench/lane.py` builds the deck from the corner's header and cell netlist (`$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`), the levels in `lane/`, the channel and supply models and two kit cells as
source impedances. The four clock phases come from ideal 10 ps edges through kit BUFx4 cells, the
eight data streams and por through kit INVx2 cells. The supply ramps from zero over 0.4 ns and por
is released at 1.11 ns. div2 then starts ck2 on the third rising edge of k0, and the bench changes
d on the falling edges of ck2 from 2.0 ns on. PRBS7 (x^7 + x^6 + 1, seed 0x7F) runs for 127 bits to
settle, and the next 381 bits are compared at the eye centre. The coupling capacitors start at
their mean charge. The script exits non-zero when ngspice reports an error, and prints:

| figure | meaning |
|---|---|
| prbs7_errors, prbs7_bits | bits on the wrong side of the threshold at the eye centre, and bits compared |
| eye_height_ma, eye_width_ui | opening at the centre (equivalent VCSEL current) and open width at the threshold |
| ripple_mv | peak to peak of vdd_die - vss_die over the compared bits |
| energy_pj_per_bit | supply energy over the compared bits (three whole PRBS7 periods) per bit, clock buffers in, VCSEL bias out |
| latency_bits, threshold_ma | where the eye was found, for the record |
| cpu_s | ngspice's own CPU time |

The eye, ripple and energy measurements are our own code in `meas/`, with tests in `tests/`.

Until the calibration loop and the model's training exist, the codes come from `bench/codes.toml`:

| code | tt | ss | ff | from |
|---|---|---|---|---|
| rise, fall | 15, 15 | 15, 15 | 15, 15 | the behavioural lane's best at ss (`make fallscan`) |
| td | 9 | 4 | 16 | the delay-line code nearest the behavioural best of about 27 ps, from `bench/blocks/dline.sp` at each corner |
| pcal, ncal | 25, 25 | 40, 38 | 14, 15 | the codes nearest 50 ohm in `bench/blocks/zout.sp` at each corner |

## The far end and the optics

The channel is our own lumped model (bondwires, pads, module capacitors, junction), and no
compliance with any standard is claimed. The optics are the two rate equations of carriers and
photons ("A Differential Push-Pull Voltage Mode Driver for Vertical-Cavity Surface Emitting Laser",
Section 2.2), with a 0.8 mA threshold and gain compression for damping. The relaxation frequency
follows the photon density, so the fall is slower than the rise and an undershoot speeds a fall.
`ngspice -b bench/optics_fit.sp` (run from `bench/`) prints the fit: -5.00 dB at 8 GHz at the 5 mA
bias, 30.4 ps rise and 42.5 ps fall (20 to 80 %), and 24.6 ps to the 50 % point of a fall with a
25 ps undershoot against 31.1 ps without.

![optics](plots/optics.png) ![channel loss](plots/channel_loss.png)

## The technique before transistors

The lane was first closed on behavioural stand-ins of every leaf block (`bench/behav/blocks.sp`,
same names and ports, scaffolding only). With the codes below, `make behavioural` at tt is
error-free over 381 bits with a 3.63 mA, 0.94 UI eye.
At ss, with the rise code and t_d at their best (rise 15, td code 12, about 27 ps in the
behavioural delay line), the eye height grows over every fall code, so the fall emphasis is worth
training (design review finding R6):

| fall code | 0 | 2 | 4 | 8 | 12 | 15 |
|---|---|---|---|---|---|---|
| eye height (mA) | 3.17 | 3.24 | 3.31 | 3.46 | 3.61 | 3.73 |
| eye width (UI) | 0.86 | 0.88 | 0.89 | 0.91 | 0.93 | 0.94 |

These are behavioural-lane figures over one compared PRBS7 period (127 bits) each, from `make
fallscan` with the bench and behavioural blocks of commit afeb17d. The scan first chose rise code
15 of 0, 3, ..., 15 and td code 12 of 0, 4, ..., 28.

![fall-code scan](plots/fallscan_ss.png)

## Tools and commands

The project needs `signoff`, the sign-off command installed on these machines. It is the
project's sign-off, and only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the open list. It also needs ngspice 45, the ASAP7 kit under
`$PDK_ROOT` and Python 3.11 with the packages in `requirements.txt`.

| command | what it does |
|---|---|
| `make test` | unit tests of `meas/`, then `signoff run signoff/gilda.toml` (every bench at tt, ss and ff) |
| `make lane` | the transistor lane at tt through `signoff sim`, printing its figures and writing `plots/eye_tt.png` |
| `make behavioural` | the behavioural lane at tt |
| `make fallscan` | the fall-code scan of the behavioural lane at ss, writing `plots/fallscan_ss.png` |
| `make optics` | the optics and channel-loss plots |

CI (`.ci/run`) installs the Python packages, runs `make test` and prints `signoff/pending`.

## Files

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one hand-written SPICE subcircuit each |
| `lane/` | lm84, one driver side (drv) and the lane top |
| `bench/` | lane bench, channel and supply models, behavioural stand-ins, block benches, codes |
| `meas/` | eye, ripple, energy and PRBS7 code |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review table and design failures |
| `plots/` | PNG plots, each made by the script named in its section |
