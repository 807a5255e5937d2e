# Design

## Driver and emphasis

Each side has 62 units, and every unit drives at all times, so the impedance does not move with a
code. On side P the main units drive m, the rise units a pulse that is high for t_d after a
rising edge, and the fall units a level that drops for t_d after a falling edge. Side N drives
the complements. A disabled emphasis unit holds its group's steady level (a rise unit sits at
P = 0, N = 1 and a fall unit at P = 1, N = 0), exactly as an enabled one does between pulses, so
every code leaves the same static pattern and the coupling capacitors' charge does not move when
a code changes. The emph bench shows it: the pads' static differential moves by microvolts over
the codes.

The pulse is formed in the predriver's last stage from the main level and its delayed copy, so only
full-width levels travel through the tapers. A narrow pulse sent through the first predriver's
four-stage taper was lost at ss (its table is in [design failures](failures.md)), and the dline
bench now takes t_d at the unit gates of both sides.

Four enables (on_main, on_rise, on_fall, on_dummy) turn the groups and the balancing dummy on one
word clock apart at wake, so the supply sees the current in steps. While on_main is low the keeper
parks both pads at VDD/2.

## Delay line

The delay line (`cells/dline.sp`) sets t_d. It has two matched chains of three inverters, ser to
serdb and serb to serd, and the td code switches loads onto the two inner nodes of both chains. Bit
k switches 2^k unit loads onto each node. A unit load is a one-fin rvt transmission gate, a
capacitor made of the gates of an nmos and a pmos on their own rails (4 fins each on the first node,
6 on the second), a 10 Mohm bleed that holds an unused load at ground, and its own wire load. A bit
is one load cell scaled by 2^k (2^k times the fins, the capacitance and the wire, the bleed divided
by 2^k), as the comparator's trim is built, so every parasitic of a bit follows its weight and a
changed wire load moves every step by the same fraction.

Three choices set the range and the steps. The loads are gate capacitance rather than ideal
capacitors, because an ideal capacitor follows cscale on top of the devices' own spread: with ideal
capacitors the range at ss was 2.7 times that at ff, and reaching 42 ps at ff would have cost steps
of about 4.3 ps at ss. Gate capacitance tracks the chain's devices, and the ratio is now 1.8. The
first stage has 9 and 13 fins (from 6 and 9), which takes about 2 ps off code 0 at ss for 7 more
fins on ser. The code complements grow with the weight (1 to 8 fins), so a bit's pmos switches
settle in the 150 ps the bench gives a code change. The sizes that failed are in [design
failures](failures.md).

The dline bench (`signoff sim signoff/gilda.toml dline --corner tt,ss,ff`, schematic, commit
752a188) takes every pulse at the unit gates of both sides. td_min is the longest code-0 pulse of
the sixteen, td_max the shortest code-31 pulse, and the step is the largest change of any one pulse
between adjacent codes. The 0.15 fF corners ran three at a time and the 0.30 fF ones two at a time,
beside other jobs on a shared machine.

| wire load | corner | td_min (ps) | td_max (ps) | largest step (ps) | steps backwards | ngspice analysis time (s) |
|---|---|---|---|---|---|---|
| 0.15 fF | tt | 8.75 | 57.62 | 1.79 | 0 | 170 |
| 0.15 fF | ss | 13.01 | 80.06 | 2.49 | 0 | 169 |
| 0.15 fF | ff | 6.94 | 44.59 | 1.42 | 0 | 163 |
| 0.30 fF | tt | 9.50 | 69.84 | 2.25 | 0 | 220 |
| 0.30 fF | ss | 14.30 | 101.04 | 3.31 | 0 | 217 |
| 0.30 fF | ff | 7.30 | 51.53 | 1.67 | 0 | 170 |

At 0.15 fF the line keeps 2.99 ps under the specification's 16 ps at ss and 4.59 ps over its 40 ps
at ff. Five bits cover the range with steps of at most 2.49 ps (3.31 ps at 0.30 fF), so td keeps its
width in the logic, the registers, the model and the fits. The fits (`make params`, tt, same commit)
take t_d as the mean over both sides' groups weighted by their units, with the sides' units as their
data gates alone: 8.28 to 58.27 ps for rising pulses and 7.53 to 58.43 ps for falling ones. The
bench's sixteen pulses at tt run from 6.79 to 8.75 ps at code 0 and from 57.62 to 59.20 ps at code
31 (means 8.18 and 58.35 ps).

The steps grow smoothly with the code, at ss from 1.35 to 1.62 ps at code 1 to 2.3 to 2.5 ps from
code 12 up, because the line's edges are fast against a unit's switch and capacitor at the low
codes.

The 0.30 fF rows are the doubled-wire study of the line, recorded here and not run in CI: a copy of
the bench with `cw=0.30f` on its five instances (line, edge, predriver and both sides), run with
`signoff sim` through a configuration that holds only the dline bench with that deck, on the same
commit. Every unit grows by its own wire, so the range stretches and the steps stay even: the mean
step grows 1.23, 1.29 and 1.17 times at tt, ss and ff, the 15 to 16 step sits with its neighbours
(2.97 to 3.20 ps at ss against 3.06 to 3.21 ps into code 15), and no step goes backwards. Code 0
grows by 0.4 to 1.3 ps, since every node of the line, the edge cell and the predriver carries twice
the wire.

The bench now takes the wire load from the configuration's setting (Wire load, below), so no copy
is needed: `signoff sim signoff/gilda.toml dline --corner tt -D wire=doubled` (commit 088e38c,
schematic, 373 s of ngspice analysis time) printed wire_load_ff = 0.3 and gave the 0.30 fF tt row
above exactly (9.50 to 69.84 ps, largest step 2.25 ps, none backwards), and the same command
with the standard setting gave the 0.15 fF row (249 s).

With this line and the fits above, the model bench at tt (`signoff sim signoff/gilda.toml model
--corner tt`, commit 18f44fb) trained rise 11, fall 15 and td 24 (46.2 ps in the fits), and returned
from idle in 23 word clocks at both rates with an eye width of 0.77 UI at 1e-12 (model estimate).
The lane bench at tt (`signoff sim signoff/gilda.toml lane --corner tt`, same commit, schematic)
trained the same codes with pcal and ncal at 25 and gave:

| figure | lane at tt |
|---|---|
| PRBS7 bit errors at the eye centre | 0 of 381 |
| eye height, eye width | 4.45 mA, 0.83 UI |
| supply ripple, first and last 64-bit window | 17.6 mV, 14.7 and 17.2 mV |
| energy per bit, of it driver sides, emphasis path, clocks | 0.596, 0.273, 0.314, 0.009 pJ/b |
| model eye height on the same bits, error against the transistors | 4.59 mA, 3.2 % |
| CPU time: ngspice, fits, training | 597 s, 101 s, 35 s |

## Balancing dummy

The balancing dummy (`cells/balance.sp`) keeps the supply's charge the same in every UI. tog, from a
second 4:1 mux matched to the data mux, moves in exactly the UIs where the data does not, and each
of its edges drives one of two tapers into the data gates of 94 units, with segments of 1.3 units a
code unit behind gates on the rise and fall code bits. A data edge charges the unit gates through
the predriver, and a quiet UI charges the same kind of gates, so the balance holds over the corners
and the codes: on the fits' charge deck at full size (schematic, runs outside signoff on the circuit
of commit a087d19, [design failures](failures.md)) the charge that follows the data is at most 39 fC
at any corner and code tried, against a budget of 150 fC. The lane runs the dummy at 0.9 of that
size, the least that holds the ripple at or under 25 mV at every corner in the sweep below.

## Supply decoupling and the dummy's size

The decap's 50 pF budget was split and damped in a sweep at ff, the corner with the most ripple,
and the balancing dummy was then sized over the three corners. Every point is the transistor lane
(schematic) outside signoff with `make sweep` (`bench/sweep.py`) on commit a087d19, whose dummy
is the circuit of `cells/balance.sp` before it moved into that cell: one compared
PRBS7 period after the 48 settling bits, the codes trained on the model at each corner (rise,
fall, td, pcal, ncal of 11, 15, 24, 25, 25 at tt, 11, 15, 12, 40, 38 at ss and 12, 15, 31, 14, 14
at ff), and parameter files fitted outside signoff on commit 72fb98e, whose dummy came before the
final one. Those files set the bondwires' start current, which the bench's preload carries until
the groups are on. The points at size 0.9 ran on the same commit through `bench/lane.py --params`
with the same codes and files. Every point that ran through had 0 errors in 127 bits.

| decap at ff (direct, damped, damping) | ripple (mV) | first, last 64 bits (mV) | eye (mA) |
|---|---|---|---|
| 20 pF, 30 pF, 7 ohm | 24.85 | 23.05, 24.85 | 4.793 |
| 20 pF, 30 pF, 14 ohm | 26.84 | 24.57, 26.84 | 4.796 |
| 20 pF, 30 pF, 28 ohm | 28.90 | 25.89, 28.90 | 4.801 |
| 30 pF, 20 pF, 7 ohm | stopped with a time step too small at 8.0 ns | | |
| 30 pF, 20 pF, 14 ohm (the earlier split) | 20.02 | 18.23, 20.02 | 4.790 |
| 30 pF, 20 pF, 28 ohm | 20.68 | 18.97, 20.68 | 4.792 |
| 40 pF, 10 pF, 7 ohm | 16.41 | 15.63, 16.41 | 4.786 |
| 40 pF, 10 pF, 14 ohm (chosen) | 16.74 | 15.61, 16.74 | 4.786 |
| 40 pF, 10 pF, 28 ohm | 16.97 | 15.71, 16.97 | 4.787 |
| 50 pF, none | 14.86 | 14.40, 14.86 | 4.784 |

In traffic the direct part takes each UI's edge charge, so the more of the budget is direct, the
less ripple. All 50 pF direct gives the least, but it leaves the 540 MHz loop of the bondwires
and the decap with no damping, and every step of the lane's current (wake, a rate switch) would
ring in it. We keep 10 pF behind 14 ohm, 1.9 mV above the all-direct split, and the damping
resistor moves the ripple by under 0.6 mV. The energy was 0.731 pJ/b at every split. One point
stopped with a time step too small, as the ff lane has done before ([design failures](failures.md)).

| dummy size | tt ripple (mV), energy (pJ/b) | ss ripple (mV), energy (pJ/b) | ff ripple (mV), energy (pJ/b) |
|---|---|---|---|
| 1 | 13.85, 0.609 | 7.87, 0.526 | 16.74, 0.731 |
| 0.95 (run later, below) | 15.60, 0.602 | 9.42, 0.520 | 18.61, 0.721 |
| 0.9 (chosen) | 17.43, 0.594 | 11.33, 0.514 | 20.95, 0.712 |
| 0.75 | 23.82, 0.572 | 17.79, 0.495 | 29.84, 0.682 |
| 0.5 | 36.59, 0.535 | 29.66, 0.464 | 47.18, 0.634 |
| 0.25 | 49.76, 0.497 | 42.72, 0.433 | 66.52, 0.585 |
| 0 | 62.98, 0.461 | 56.11, 0.403 | 86.68, 0.537 |

The dummy at 0.9 of its full size is the least of these that holds the ripple at or under 25 mV at
every corner, and it saves 0.015 pJ/b at tt against the full size. The dummy's share of the
energy is about 0.15 pJ/b at tt at full size (0.609 against 0.461 pJ/b without it), against about
0.21 pJ/b for the earlier 800 fF capacitors. At size 0 every device of the dummy keeps one fin, so
that row still carries a few fC a toggle.

The row at 0.95 (schematic) ran afterwards on commit 4c5ae9d, whose cells give the same circuit,
through `bench/lane.py --params` with the same parameter files, codes and compared period as the
rest of the table, 0 errors in 127 bits at each corner. It holds the ff ripple under the 20 mV we
aimed at (18.61 mV) but costs 0.602 pJ/b at tt, over the 0.6 pJ/b we aimed at, and the size of 0.9
that keeps the energy aim leaves 20.95 mV at ff: no size in the table meets both aims, and the lane
keeps the least size that holds the 25 mV stretch row.

## The far end and the optics

The channel is our own lumped model (bondwires, pads, module capacitors, junction), and no
compliance with any standard is claimed. The optics are the two rate equations of carriers and
photons ("A Differential Push-Pull Voltage Mode Driver for Vertical-Cavity Surface Emitting Laser",
Section 2.2), with a 0.8 mA threshold and gain compression for damping. The relaxation frequency
follows the photon density, so the fall is slower than the rise and an undershoot speeds a fall.
`ngspice -b bench/optics_fit.sp` (run from `bench/`) prints the fit: -5.00 dB at 8 GHz at the 5 mA
bias, 30.4 ps rise and 42.5 ps fall (20 to 80 %), and 24.6 ps to the 50 % point of a fall with a
25 ps undershoot against 31.1 ps without.

![optics](../plots/optics.png) ![channel loss](../plots/channel_loss.png)

## Wire load

Nothing analog is drawn on ASAP7, so every local net carries an estimated wire capacitance of
cw times cscale, with cw at 0.15 fF. Every cell takes cw as a parameter and passes it to its own
instances, and every instance in our decks passes cw={cw}, so the value is set in exactly one place.
That place is a setting file in `bench/wire/`: `standard.sp` holds `.param cw=0.15f` and
`doubled.sp` holds 0.30 fF for the doubled-wire study. `signoff/gilda.toml` names the setting in
`[vars]` (wire = "standard") and includes `bench/wire/$wire.sp` in `[spice]`, so signoff puts it in
the header of every deck bench (dline, emph) and in `$SIGNOFF_HEADER`, which the lane, model and
zcal benches include in every deck they write, the fits' decks among them. The study
configurations in `bench/studies/` carry the same two entries.

A study changes the wire load of a whole run with one switch, for example `signoff sim
signoff/gilda.toml dline --corner tt -D wire=doubled`, or `make doubled-wire` for every analog bench
at the three corners. Outside signoff, `bench/fits.py` and `bench/lane.py` write their own header
with the setting that `signoff/gilda.toml` names, or with the one given as `--wire doubled`, and
`bench/zcal.py --corner` takes the configuration's setting. signoff places a deck's own lines after
the header, so a `.param cw` in a deck would quietly override the setting. No deck may define cw,
and the fits leave the lane's own default for cw out of the parameters they state.

Every analog bench has run at 0.30 fF at tt, ss and ff, and every row stays met there. The rows
closest to their limits at 0.30 fF are the model's error at ss (18.3 % against 20 %), the ripple at
ff (22.4 mV against the 25 mV stretch row) and the shortest t_d at ss (14.3 ps against 16 ps).
[Wire load](wire_load.md) gives every row's figure and margin at both loads, with the runs that
made them.

Every analog bench prints the load it ran with as wire_load_ff. The dline, emph and lane decks echo
it from their own cw, the zcal bench reads it from its header, and the fits write it into the
parameter file as wire_load (farads, before cscale), where the model bench reads it. The lane bench
stops when the fits behind its codes ran at a load other than its own, and a missing, garbled or
repeated setting stops every bench. `tests/test_wire_load.py` writes each bench's decks with the
doubled setting in place (the lane deck, the seven fit decks, the six zcal decks, and the dline,
emph and block decks as signoff reads them) and checks that every instance of a cell passes cw={cw}
and that no deck sets cw.

Not every figure moves with the load. The emph bench takes one operating point a state, where no
capacitor plays a part, so at 0.30 fF it printed wire_load_ff = 0.3 and every other figure equal to
the last digit (tt, commit 088e38c). The dline bench at the same load is in Delay line, above. The
zcal bench does move, because its comparator decides in a transient. At tt and 0.30 fF (`signoff sim
signoff/gilda.toml zcal --corner tt -D wire=doubled`, commit 088e38c, schematic, 3082 CPU s) the
worst impedance error is 3.16 % against 2.80 % at 0.15 fF, the two input orders sit at most 1 code
apart against 2, the offset left is 0.35 codes against 0.31, and 27 of 30 samples land on the best
codes against 28, judged on the worse of the all-units and the lane-state figures (the count now
printed as best_worst_of_both_samples). It printed wire_load_ff = 0.3.

## Lane bench

`bench/lane.py` is the lane bench. At each corner it first fits the model (`bench/fits.py`, below),
then builds the training bench (`tb/model_train.sv`: gilda_logic around gilda_model in Verilator)
and lets the logic bring the lane up on the model. gilda_zcal finds pcal and ncal against the
model's replicas, and the bench searches rise, fall and td on the model's eye, writing each
candidate through BANK16. The codes read back from the registers go to the transistor lane as
static register outputs.

The deck takes the corner's header and cell netlist (`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`),
the levels in `lane/`, the channel and supply models and two kit cells as source impedances. The
four clock phases come from ideal 10 ps edges through kit BUFx4 cells, the eight data streams and
por through kit INVx2 cells. Every one of these sources stands for a circuit on the die (the
clock distribution and the logic), so the sources and their kit cells are referenced to vss_die
and have a supply of their own between vss_die and a node one VDD above it. The pads' 150 fF of
pad and ESD capacitance returns to vss_die, because the pad metal and the ESD diodes face the
substrate. With the pads returned to the board, the predriver's P/N skew pumped charge through
the bondwires and the die's common mode moved 329 mV against the board at ss. The lane bench
prints that bounce (cm_bounce_mv).

The lane's blocks take their supply through three 0 V sources inside `lane/lane.sp`: the clock
buffers, divider and serialiser (ckbuf, div2, lm84, mux41), the emphasis path (dline, edge,
predrv and the balancing dummy), and the two driver sides. The bench integrates each over the
compared bits and prints the energy per bit of each part beside the total, and how far the sum of
the parts is from the total (the decap and the pad capacitors take the rest).

The supply starts with the die rails up and the bondwires carrying the traffic current that the fits
give: the units' static current, the charge per UI of the predriver, dummy and sides, the load
current that the pads drive into the VCSEL at the trained codes, and the serialiser's clock path.
The divider, lm84, the delay line and the edge gates are left out, and the sum still came out 0.9 to
1.1 mA above the traffic current measured in the CI run of 689ad75. Until the lane wakes, a bench
sink on the die draws the difference between that current and what the lane draws, so the bondwire
current does not step at wake. The sink holds for 500 ps after the groups come on and then fades out
over 1.5 ns, because the sides take about 400 ps to reach their current and a sink that stepped off
with the enables rang into the compared bits. Each bondwire carries 1 kohm in parallel as its loss
at high frequency, which keeps trapezoidal integration from ringing the die's common mode ([design
failures](failures.md)).

Every other node starts at zero, and por is released at 1.11 ns. div2 then starts ck2 on the third
rising edge of k0, and the bench changes d on the falling edges of ck2 from 2.0 ns on. PRBS7 (x^7 +
x^6 + 1, seed 0x7F) runs for 48 bits to settle, and the next 381 bits are compared at the eye
centre. The coupling capacitors start at their mean charge in PRBS7 traffic, taken from the fitted
levels and the share of time each pulse is on at the trained codes. The lane sits in idle until its
first bits, with the main, rise and fall groups off and the keeper holding the pads, so the
capacitors keep that charge through the reset. The groups come on together 650 ps after the first
word is launched, inside the first run of seven ones. The largest time step is 1.5 ps at every
corner, because a 2 ps step can stop with a time step too small ([design failures](failures.md)).
The stimulus sources are behavioural pwl functions, which give ngspice no breakpoint at every edge,
and the Newton tolerances are looser than the defaults (reltol 5e-3, vntol 0.1 mV, abstol 1 nA). On
the lanes of 091562b the two took about a quarter of the CPU time off and moved the eye, ripple and
energy by under 0.2 % (reltol 5e-3 run at tt, 1e-2 at every corner). Last, the model runs with the
same codes on the same PRBS7 bits, sent by the logic, and its eye is measured by the same code.

| figure | meaning |
|---|---|
| prbs7_errors, prbs7_bits | bits on the wrong side of the threshold at the eye centre, and bits compared |
| eye_height_ma, eye_width_ui | opening at the centre (equivalent VCSEL current) and open width at the threshold |
| ripple_mv | peak to peak of vdd_die - vss_die over the compared bits |
| ripple_first_mv, ripple_last_mv | the same in the first and in the last 64-bit window of the compared bits |
| cm_bounce_mv | peak to peak of the die's common mode, (vdd_die + vss_die) / 2, against the board over the compared bits |
| energy_pj_per_bit | supply energy over the compared bits (three whole PRBS7 periods) per bit, clock buffers in, VCSEL bias out |
| energy_units_pj_per_bit, energy_predrv_pj_per_bit, energy_clocks_pj_per_bit | the same for the driver sides, for the emphasis path with the predriver and dummy, and for the clock buffers, divider and serialiser, from the lane's own sense sources |
| energy_parts_error_pct | sum of the three parts less the total, in percent of the total |
| supply_start_ma, supply_traffic_ma | the bondwires' start current from the fits (and its parts), and the mean supply current measured over the compared bits |
| supply_idle_clocks_ma, supply_idle_emphasis_ma | idle current from the fits, clocks running and every enable off: the clock supply, and the delay line, edge gates and dummy |
| latency_bits, threshold_ma | where the eye was found, for the record |
| rise, fall, td, pcal, ncal | the codes the logic trained and read back |
| model_eye_height_ma, model_eye_width_ui | the model's eye on the same bits with the same codes |
| model_eye_error_pct | abs(model - transistors) / transistors on eye height |
| model_train_eye_ma | the best eye the training found on the model |
| cpu_s, fit_cpu_s, train_cpu_s, model_cpu_s | CPU time of the lane's ngspice run, the fits, the Verilator build and training, and the model run |
| wire_load_ff | the wire load cw that the lane deck ran with, which the fits must share |

For design sweeps the same script runs the transistor lane outside signoff, with its own header
and cell netlist, given codes and a given parameter file (`--params`), so no fits and no training
run: `--dummy` and `--decap CDIRECT,CDAMPED,RDAMP` set the lane's dummy size and decap split, and
`--periods` the compared PRBS7 periods. `bench/sweep.py` (`make sweep`) fits and trains once a
corner and runs the points in parallel workers, one folder and one ngspice thread each.

The eye, ripple, energy and statistical-eye measurements are our own code in `meas/`, with tests
in `tests/`.

The block benches predrv, serializer and zout in `bench/blocks` judge no row of the specification,
so they are kept out of CI, where the lane takes most of the time. They are listed in
`bench/studies/blocks.toml`, which CI never reads and which includes the locked limits file only for the
kit and the corners. Each runs on its own through `signoff sim`, for example `signoff sim
bench/studies/blocks.toml predrv --corner ss`, and `make blocks` runs the three at tt. The predriver
bench sends PRBS7 at 16 Gb/s into predrv with both driver sides as its load, the serializer bench
runs ckbuf, div2, lm84 and mux41 on PRBS7, and the zout bench takes one driver side's output
impedance at cal code 25.

## The model and its fits

The model is the lane and its bench world in real-number SystemVerilog for Verilator, one module a
block, on a fixed 0.5 ps step ([the model's own notes](../model/README.md) describe it). The
serialiser and mux give bit times with the fitted delay and duty error, the pulse block gives the
unit-gate waveforms with t_d from the corner's table, each driver side is a Thevenin source with
fitted levels and output resistance, and the channel, the optics and the supply are the same
networks and rate equations as the ngspice bench. The calibration replicas and vref are computed
from the unit conductance tables, and the comparator decides with its fitted offset and trim step.

`bench/fits.py` makes the parameters at the bench's corner from eight short ngspice runs on the
corner's schematic netlist, each stepping its codes inside one run on ideal supplies: unit
conductance against pcal and ncal, the static levels of both sides for every state and wake stage,
t_d and gate edges against td at the unit gates, the serialiser's delay, duty error and current, the
charge per UI with and without a data transition (predriver, dummy and both sides, pads open), and
the comparator's offset at trim 32 and its mean trim step, by bisection at trim codes 32, 0 and 63.
The eighth run serves the budget alone: it holds en low and every enable off while ckbuf and div2
run, and averages the clock supply (ckbuf, div2, and lm84 and mux41 with their clocks gated) and the
supply of the delay line, edge gates and dummy over four ck2 periods from 1.5 ns.
A group's code moves the pads only just after its own edge, since a disabled unit holds its group's
steady level, so those levels are measured at emphasis codes 0, 5, 10 and 15 and taken as linear
between them, with code 8 as a check, and every other state and group is run at code 0 with code 15
as a check. The output resistance comes from one `ac` run a state. The timing run carries each
side's units as their data gates alone (`predrv_gateload`, sized from the data devices of
`cells/unit.sp` and each unit instance's k in `lane/drv.sp`), which halves its devices. It takes the
long pulses at codes 0, 1, 2, 4, 8, 15, 16 and 31, interpolated in the code with code 7 as a check
(the line's delay grows faster than the sum of its one-hot steps, by up to 12.6 ps at ss), and then
the delay of an edge that ends a one-UI run at every fourth code. A second, short run with both
sides and the pads at td code 16 gives the main gates' edges, and its pulses must sit within 1 ps of
the first run's (0.02 to 0.04 ps at the three corners, schematic, in the CI run of 689ad75). The
delayed copy of a one-UI pulse leaves the line narrowed, so the pulse after such a run is shorter:
40 to 47 ps against 54 to 56 ps after longer runs on the tt lane at td code 27 (schematic, a rerun
of the first PRBS7 period of the tt lane of the CI run of 091562b), and at ss the longest codes
leave no pulse at all. The timing run also gives how much later a rising main gate crosses
mid-supply than a falling one (about 2.5 ps) and how far side N runs from side P, from the second
run. Each fit prints its CPU time and its check errors. The decap split is written into the file as
stated values from the lane's defaults, for the model's supply. `model/params_tt.txt` is the typical
file the logic bench uses, generated by `make params` and not edited by hand.

## Training and idle return on the model

The `model` bench (`bench/model.py`) runs at every corner. It fits the model, builds two Verilator
benches that put the real logic around the model, trains the emphasis codes, measures the return
from idle and takes the statistical eye.

Training (`tb/model_train.sv`) brings the lane up through APB at 100 MHz with PRBS7 from the logic,
so zcal finds pcal and ncal on the model's replicas. It then searches rise, fall and td on the
noise-free model. Each candidate is written through BANK16, and once the codes reach the lane's
pins the bench waits 16 ckw cycles and records 256 bits of opt_ma. The eye height is the opening
at the best latency and sampling phase, on a 2.5 ps grid. The search goes one code at a time: td
over every fourth code, then rise and fall over every third, then passes of td within 3 codes and
of rise and fall within 2 codes of the best point, until a pass finds nothing better (at most
four). `make training` draws the trace at tt from the committed parameters.

![training trace](../plots/training_tt.png)

The 8 Gb/s bank is trained next in the same run. The bench leaves BANK16 at its best codes, sets
the rate bit in CTRL and waits until STATUS shows traffic at 8 Gb/s, so the logic has drained,
switched banks and woken through its own half-rate path, and gilda_ser32to8 sends every PRBS7 bit
twice. The same search then starts again from the same point (rise 8, fall 8, td 16) and writes
each candidate through BANK8. It records two PRBS7 periods of 8 Gb/s bits (508 bits on d) and
judges the eye on one bit of each doubled pair, so the height is that of the 125 ps eye at its
best sampling point. The model bench prints the 16 Gb/s bank as rise, fall and td and the 8 Gb/s
bank as rise_8g, fall_8g and td_8g, with the best eye of each (model_eye_height_ma and
model_eye_height_8g_ma). The 8 Gb/s eye on the model hardly moves with the codes, 4.49 to
4.54 mA over the whole search at tt (`make training`, committed parameters, commit 1ddcdc3), so
that search settles on a broad and flat optimum.

![training trace at 8 Gb/s](../plots/training_8g_tt.png)

The return from idle (`tb/model_idle.sv`) runs with the stated noise and with pclk at 25 MHz, the
slowest APB clock. After bring-up at 16 Gb/s with host words, the sampling point is the eye centre
on 384 bits of traffic. The host then raises txidle, waits 64 word clocks after STATUS shows idle,
drops txidle and holds the word at zero until word_taken. From txidle falling, 96 word clocks of
opt_ma are sliced at that point and every bit, filler and host words alike, is compared with what
the logic put on d. Filler alone is not traffic, so idle_words is the later of two word clocks,
counted from txidle falling: the one in which the first host bit is sampled at the eye's sampling
point, and the one after which every bit is right. The bench finds the first host bit from the
serialiser's load after the word clock that took the first host word. The second figure alone is
printed as clean_words and the first as host_words. On the typical parameters (commit 519a03e)
the first host word is loaded 22.5 word clocks after txidle falls, so idle_words is 23 at both
rates while clean_words is 7. A lane whose bring-up fails or times out never carries traffic, and
the bench then prints the window's length, 96 word clocks, with bring_up = 0. The same runs at 8 Gb/s after a rate switch (one bit of each doubled pair is
compared), and then with rise 15 and fall 0 in both banks at 8 and 16 Gb/s. The worst of each rate
is printed. BANK16 and BANK8 hold the codes trained at their own rates. codes_kept is 1 when BANK16, BANK8 and CAL
read the same before and after every idle.

The eye width at 1e-12 (`meas/stateye.py`) takes the noise-free model waveform over 1016 bits.
Each bit's chance of a wrong decision at a sampling offset is Q(margin / 20 uA), the average over
the bits is the bathtub, and the bathtub is convolved with a 0.3 ps rms Gaussian, the jitter that
each data edge carries from its phase edge.

## The technique before transistors

The lane was first closed on behavioural stand-ins of every leaf block (`bench/behav/blocks.sp`,
same names and ports, scaffolding only). At ss, with the rise code and t_d at their best (rise 15,
td code 12, about 27 ps in the behavioural delay line), the eye height grows over every fall code,
so the fall emphasis is worth training (design review finding R6):

| fall code | 0 | 2 | 4 | 8 | 12 | 15 |
|---|---|---|---|---|---|---|
| eye height (mA) | 3.17 | 3.24 | 3.31 | 3.46 | 3.61 | 3.73 |
| eye width (UI) | 0.86 | 0.88 | 0.89 | 0.91 | 0.93 | 0.94 |

These are behavioural-lane figures over one compared PRBS7 period (127 bits) each, from `make
fallscan` with the bench and behavioural blocks of commit afeb17d, before the predriver was
rebuilt. The scan first chose rise code 15 of 0, 3, ..., 15 and td code 12 of 0, 4, ..., 28. The
behavioural stand-ins now carry the new ports, and the behavioural lane has not been rerun on them.

![fall-code scan](../plots/fallscan_ss.png)
