# Real-number model of the lane

The model is the Gilda lane and its bench world in real-number SystemVerilog, for Verilator 5
(`--binary --timing`). It exists so that the logic can train the emphasis codes of both banks,
calibrate and go through idle and wake in seconds, where the transistor lane costs about a CPU
second a bit. The training bench (`tb/model_train.sv`) searches BANK16 at 16 Gb/s and then, with
`+bank8`, switches the logic to its half-rate mode and runs the same search for BANK8 on the
doubled bits. With given codes and `+rate=8` it writes them to BANK8 and records the waveform at
8 Gb/s.
Every number that depends on the circuits comes from the parameter file that `bench/fits.py`
writes at a corner, and the far end uses the same constants as `bench/channel.sp` and
`bench/supply.sp`.

## How it is built

There is one module a block. The clock and data path is event driven with real edge times, and
the analog blocks advance together on a fixed 0.5 ps step, each from the values the others had
one step earlier.

| module | stands for | does |
|---|---|---|
| `gilda_phases` | bench clock sources | four 4 GHz phases, each edge placed at its nominal time plus its own Gaussian jitter |
| `gilda_div2` | ckbuf, div2 | ck2 from k0 after a two-flop synchroniser of por_n, so ck2 first rises on the third k0 edge |
| `gilda_serializer` | lm84, mux41 | captures d at each ck2 rise, sends d[0] to d[7] on the next eight phase edges, parks ser high while en is low, and makes tog |
| `gilda_pulse` | dline, edge, predrv | rp and fp from ser and its delayed copies (a shorter delay for an edge that ends a one-UI run), gate ramps with the fitted edge times, rise lag and side skew, and the predriver's charge per UI |
| `gilda_driver` | drv (both sides), keeper | a Thevenin source per side from the fitted levels, moved to the lane's pcal and ncal |
| `gilda_channel` | pads, bondwires, coupling, VCSEL | the lumped network of `bench/channel.sp`, integrated by Runge-Kutta on the step |
| `gilda_optics` | rate equations | the optics subcircuit of `bench/channel.sp` with the stated optical noise added |
| `gilda_supply` | supply bondwires, decap | the supply loop and the split decap, fed by the lane's current |
| `gilda_calibration` | replicas, vref, comparator | decisions on cal_clk from the conductance tables, Rprec and the comparator's offset and trim, with each replica's second unit on its own code |

`gilda_params` reads the parameter file once and stops with `$fatal` on a missing key, and
`gilda_random` gives the seeded Gaussian deviates, the same on every simulator.

### Clocks and serial order

Each phase edge carries its own 0.3 ps rms deviate, so the jitter does not accumulate. The bit
boundary that opens window k follows the rising edge of phase k alone, and the serial data
edges therefore carry 0.3 ps rms each, independent from edge to edge. A group captured at a ck2
rise leaves as d[0] first, starting at the k0 edge 250 ps later, each edge delayed by ser_delay
and a falling edge later than a rising one by ser_dcd.

The logic runs without clock-to-output delay in simulation. If ckw followed ck2, the logic's d
would change exactly at the capture edge, so the model's ckw is the complement of ck2 and d
settles 250 ps ahead of each capture. A change of d from 30 ps before to 20 ps after a capture
is reported with `$error`.

### Driver

With all four enables on, a side's level is the blend of the four fitted static states
(high, low, rise pulse, fall pulse) by the ramps of m, rp and fp. For codes r and f the state
level is `lev_X_rise_r + lev_X_fall_f` less the common code-0 level. The resistance is blended
the same way from `rout_S_X`. The fits are taken at fit_pcal and fit_ncal, so we count the units
pulling up and down, and move the level by the change of the ideal divider and the resistance by
the ratio of conductances, both from the g_pu and g_pd tables. For example, with legs that step
by 2 % a code, pcal 27 against a fit at 25 makes the pull-up 4 % stronger, and side P's steady
high level (47 units up, 15 down) rises by about 5 mV at 0.7 V.

In a wake stage (off, dummy, main, rise, in that cumulative order) the side is the sum of the
enabled groups' units and, while on_main is low, the keeper. The fitted stage level and
resistance correct that sum. Levels scale with the die supply (vdd_die - vss_die).

The die current is the fitted static current of the stage (`idd_E`, open pads), moved to the
lane's codes by the change of the units' own crowbar current in a steady high, plus each side's
share of its pad current from VDD, plus triangular pulses of the charge per UI at every ser edge
(`q_ui_trans`) or every tog edge (`q_ui_notrans`). The fitted charge per UI already holds the
crowbar current's dip during an emphasis pulse, so the model does not add it again.

### Far end and supply

The channel is referenced to vss_die rather than to the board, so the die's bounce against the
board is left out, and the supply reaches the junction only through the side levels, which scale
with vdd_die - vss_die. The coupling capacitors
start at the PRBS7 mean of the side levels at the first step, and the bias flows from t = 0.
The supply starts at the DC point of the first die current.

### Calibration

Each replica holds two units. Replica A is their pull-ups into Rprec, and replica B the same
two pull-ups against their pull-downs. The first unit of a pair takes cal_pcode (cal_ncode) and
the second cal_pcode_up (cal_ncode_up), so the pair's conductance is `g_pu[cal_pcode] +
g_pu[cal_pcode_up]`. The logic sets the two codes equal except in the half-code decision that
ends each SAR order, where the second unit is one code up and the pair sits halfway between the
two codes. For example, at tt the pair 25 and 26 gives 0.6486 mS against Rprec's 0.6452 mS, so with
no offset rcal lies above vref and the order keeps code 25.

## Parameter file

The file named by `+params` holds one `name value` pair a line in SI units. The model reads
these keys and stops on any that is missing:

| keys | used by |
|---|---|
| `vdd`, `rscale`, `cscale` | driver scaling, decap, pad capacitance |
| `g_pu_0` .. `g_pu_63`, `g_pd_0` .. `g_pd_63`, `fit_pcal`, `fit_ncal` | driver, replicas |
| `lev_S_X_rise_c`, `lev_S_X_fall_c`, `rout_S_X` | driver in traffic |
| `lev_S_E`, `rout_S_E`, `idd_E`, `keep_level`, `keep_res` | driver in the wake stages and idle |
| `td_rise_c`, `td_fall_c`, `td_rise_short_c`, `td_fall_short_c`, `gate_tr`, `gate_tf`, `pulse_skew`, `gate_rise_lag`, `side_skew` | pulse |
| `ser_delay`, `ser_dcd` | serialiser |
| `q_ui_trans`, `q_ui_notrans` | predriver charge |
| `cmp_offset` | comparator: offset at trim 32 in V, fitted on the nominal comparator with swap low; out goes high when v(inp) - v(inn) + offset - (trim - 32) * lsb > 0 |
| `cmp_trim_lsb` | comparator: trim step in V a code, the mean over codes 0 to 63 of the nominal comparator |
| `decap_cdirect`, `decap_cdamped`, `decap_rdamp` | supply: the lane's decap split, stated from its defaults in `lane/lane.sp`, before cscale and rscale |

The fits also write `temp` and `wire_load`, the wire setting's cw in farads before cscale, which the
model does not read. The model and lane benches print the latter as wire_load_ff.

An optional `q_ui_notrans_nodummy` gives the charge of a quiet UI with the dummy off. Without it
such a UI draws nothing, which overstates the ripple of the wake stages before the dummy.

## Ports and plusargs

The ports are those of `gilda_model` in `model/gilda_model.sv`. The plusargs are:

| plusarg | effect |
|---|---|
| `+params=FILE` | parameter file, required |
| `+seed=N` | seed of the jitter and noise generators (default 1) |
| `+noise=0` | no jitter and no optical noise |
| `+cmp_offset=V` | comparator offset in place of the file's |
| `+rprec=open`, `+rprec=short` | precision-resistor fault cases |
| `+rprec_ohm=R` | Rprec in ohms in place of 1550, to put a replica's balance between two codes |
| `+ckw_stop=T` | the bench phases stop at T ps |
| `+wave=FILE`, `+wave_from=T`, `+wave_to=T` | rows of `time_s opt_ma vdd_die vss_die` every 0.5 ps between the two times (ps) |

## Checks inside the model

Every module stops with `$fatal` on a parameter out of its range, a state that is not a number,
pads outside -1 to 2 V, a junction outside -1 to 1.5 V, a die supply outside 0.3 to 1.2 V or a die
current outside -50 to 200 mA. The serialiser reports a set-up or hold violation of d at ck2 with
`$error`, which stops Verilator. A rail code (0 or 63) on pcal or ncal while the main units are on
gives a `$warning`.

Every check is written as a range test, such as `!(x > -1e3 && x < 1e3)`, which a NaN fails.
Verilator 5.046 folds `x != x` to false, so that form never catches one.

## Running it

Files are listed in `model/files.f`, relative to the repository root:

```
verilator --binary --timing -j 2 --top-module model_unit_prbs -f model/files.f tb/model_unit_prbs.sv \
    -o unit_prbs -Mdir build/model/obj_unit
```

| script | does |
|---|---|
| `python3 model/unit_eye.py --params FILE [--td 9 --pcal 25 ...]` | PRBS7 straight into the model, prints the eye (meas/eye.py), the eye width at 1e-12 (meas/stateye.py) and the ripple |
| `python3 model/unit_checks.py --params FILE` | builds `tb/model_unit_checks.sv` and runs its checks (divider start, ckw period, jitter, serial order, idle, trim, both replicas at whole codes and at half-code pairs, Rprec faults, missing clock) over the plusarg cases |
| `python3 model/far_end_check.py --params FILE` | the model's channel and optics against ngspice on `bench/channel.sp` with the same PRBS7 drive from two 50 ohm sources, and its supply against the elements of `bench/supply.sp` and `cells/decap.sp` on the same current steps |

## Results

The model against the transistor lane, PRBS7 from `tb/model_unit_prbs.sv` at the codes of
the lane's codes before training (rise 15, fall 15, and td, pcal and ncal as in the table), 381 compared bits after 127 settling bits, noise off for
the eye and analytic noise for the width at 1e-12. The model figures come from
`python3 model/unit_eye.py --params FILE --td TD --pcal P --ncal N` with the parameter file that
`bench/fits.py` wrote at that corner from the circuits then in the tree. The transistor
figures are the README's (schematic, CI run of commit 3281ba5), which predate the rebuilt
predriver, so the comparison is only as close as those two circuits are.

| corner, codes (td, pcal, ncal) | eye height, model | eye height, schematic | difference | eye width, model / schematic | width at 1e-12, model |
|---|---|---|---|---|---|
| tt (9, 25, 25) | 3.82 mA | 4.06 mA | -5.8 % | 0.90 / 0.86 UI | 0.83 UI |
| ss (4, 40, 38) | 3.53 mA | 3.37 mA | +4.6 % | 0.92 / 0.79 UI | 0.85 UI |
| ff (16, 14, 15) | 4.10 mA | 4.30 mA | -4.6 % | 0.88 / 0.86 UI | 0.82 UI |

The supply ripple does not agree. The model gives 55.9, 34.5 and 63.9 mV peak to peak over the
compared bits at tt, ss and ff, against 16.5, 10.2 and 26.8 mV on that schematic. The tt fit has
0.455 pC per UI with a transition and 0.180 pC without, and with the two set equal the model gives
13.2 mV at tt, so the difference is the 0.28 pC a transition that the fit finds following the
data. Whether the rebuilt predriver's dummy still balances it is for the transistor lane to show.

A model run of 1000 bits takes about 0.15 s of CPU, and about 0.4 s when it writes its waveform.

The far end matches ngspice closely. `model/far_end_check.py` at tt gives 0.11 mA largest and
0.04 mA rms error of the equivalent VCSEL current on a 5.6 mA PRBS7 swing, and 0.4 mV largest
error of the die supply over 73 mV of ringing after a 7 mA step.

## What the model leaves out

The data path's delays do not depend on the pattern or on the die supply, so the model's eye
carries no data-dependent jitter. Its eye is wider than the schematic's at ss (0.92 against
0.79 UI), while the heights agree within 6 %. The die's common-mode bounce does not reach the
pads, and the comparator has no noise. Each of these can be added when a fit gives its size.

## Statistical eye

`meas/stateye.py` takes the noise-free waveform (`+noise=0`) and applies the stated noise
analytically. The centre, latency and threshold are those of `meas/eye.py`. Each bit's chance of
a wrong decision at a sampling offset is Q(margin / 20 uA), the average over the bits is the
bathtub, and the bathtub is convolved with a Gaussian of 0.3 ps rms, which is the jitter each
data edge carries from its phase edge. The eye width at 1e-12 is the open width around the
centre where the average stays at or below 1e-12. The sampling instant itself is taken as ideal.
