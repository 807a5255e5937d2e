# The lane at 8 Gb/s and at the ends of the d window

The lane bench runs the transistor lane at 8 Gb/s with `--rate 8`. Every bit of the PRBS7 stream
goes to d twice, in order, as gilda_ser32to8 sends it in the half-rate mode, and the eye, the
errors, the ripple and the energy are taken on the 8 Gb/s bits (125 ps UI, energy per 8 Gb/s bit).
The settling time, the latency search and the 4 ns ripple windows keep their length in time.

## The 8 Gb/s code bank

The lane runs at 8 Gb/s on BANK8, which the logic trains on the model at the corner. The training
bench first brings the lane up at 16 Gb/s, lets zcal find pcal and ncal and searches BANK16, as the
16 Gb/s lane bench does. It then sets the rate bit in CTRL and waits for STATUS to show traffic at
8 Gb/s, so the logic drains, switches to BANK8 and wakes through its own half-rate path, and its
PRBS7 reaches d with every bit doubled by gilda_ser32to8. The same search then runs again from the
same starting codes (rise 8, fall 8, td 16), writing each candidate through BANK8 and recording two
PRBS7 periods of 8 Gb/s bits. The eye is judged on one bit of each doubled pair, which is the
125 ps eye at its best sampling point. The codes read back from BANK8 (rise_8g, fall_8g, td_8g) and
CAL go to the transistor lane, and the trained BANK16 codes are printed beside them (rise, fall,
td). The model bench trains both banks the same way and loads each into its own register for the
idle return at both rates.

The model then runs on the same bits. The logic is brought up with pcal and ncal through CALOVR
and switched to the half-rate mode, the lane's codes are written to BANK8, and the model's eye is
taken on every second bit of d at 125 ps a bit, over the same number of compared bits as the
transistor lane. Two whole PRBS7 periods are compared in both, so they hold the same patterns
although the logic's generator starts elsewhere in the period.

| figure | meaning |
|---|---|
| rise_8g, fall_8g, td_8g | BANK8 as trained and read back, the codes the 8 Gb/s lane runs with |
| rise, fall, td | BANK16 as trained in the same run, for the record |
| model_train_eye_8g_ma | the best 8 Gb/s eye that the training found on the model |
| model_eye_height_ma, model_eye_width_ui | the model's 8 Gb/s eye on the same bits with the same codes |
| model_eye_error_pct | abs(model - transistors) / transistors on eye height |

## The ends of the d window

`--d-after-rise PS` and `--d-before-rise PS` place d against ck2 at the lane's pins, so that the
lane can run at each end of the window in which d must be stable (30 ps before to 20 ps after each
rise of ck2). A short run of the same deck up to four words after the first data edge finds where
ck2's rises sit as they come out of div2 and where the d pins switch, both at half the supply above
the die's vss. Every d edge is then moved by one shift, so that the earliest pin edge sits the
given time after a rise or the latest the given time before the next one. The lane run writes ck2
and the d pins too, and the bench prints where the compared bits' edges actually sat.

| figure | meaning |
|---|---|
| ck2_rise_delay_ps | ck2's rise at lm84 after its ideal time (median, short run) |
| d_shift_ps | shift of every d edge from ck2's fall |
| d_after_rise_min_ps | earliest d pin edge after a ck2 rise, lane run |
| d_before_rise_min_ps | latest d pin edge before the next ck2 rise, lane run |
| d_edges | d pin edges counted |

## Results

### 8 Gb/s on the trained BANK8

Every run is of the schematic with the standard wire load, at commit 1ddcdc3, made with
`signoff sim bench/studies/half_rate.toml half_rate --corner CORNER --out build/signoff/half_rate_CORNER`
(the commands of `make half-rate`), two corners at a time. Each compares two PRBS7 periods of
8 Gb/s bits. The model's eye comes from the model fitted in the same run, on the same bits with the
same codes and without noise or jitter.

| corner | errors | bits | eye height (mA) | eye width (UI) | model eye height (mA) | model eye width (UI) | model against transistors |
|---|---|---|---|---|---|---|---|
| tt | 0 | 254 | 4.477 | 0.932 | 4.539 | 0.940 | 1.4 % |
| ss | 0 | 254 | 4.280 | 0.952 | 4.342 | 0.972 | 1.4 % |
| ff | 0 | 254 | 4.714 | 0.932 | 4.769 | 0.932 | 1.2 % |

The codes of both banks, trained by the logic on the model in the same runs, with the best eye
that each search found on the model:

| corner | BANK8 rise, fall, td | BANK16 rise, fall, td | pcal, ncal | training's best eye, 8 and 16 Gb/s (mA) |
|---|---|---|---|---|
| tt | 3, 8, 22 | 11, 15, 24 | 25, 25 | 4.543, 4.617 |
| ss | 8, 9, 17 | 11, 15, 16 | 40, 38 | 4.343, 4.290 |
| ff | 3, 8, 29 | 10, 15, 31 | 14, 15 | 4.774, 4.859 |

| corner | energy (pJ/b) | supply (mA) | ripple (mV) | lane CPU (s) | fits CPU (s) | build and training CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.064 | 12.15 | 9.4 | 834 | 153 | 52 |
| ss | 0.958 | 11.53 | 6.8 | 805 | 138 | 50 |
| ff | 1.266 | 13.78 | 14.1 | 823 | 198 | 55 |

The model bench at the same commit (`signoff sim signoff/gilda.toml model --corner CORNER`,
model only) trained the same codes of both banks at every corner, and with them gave an idle
return of 23 word clocks at both rates, codes_kept 1 and an eye width at 1e-12 of 0.770, 0.802
and 0.751 UI at tt, ss and ff.

The energy is per 8 Gb/s bit. BANK8's rise and fall codes sit well below BANK16's at every corner
(3 and 8 at tt and ff, 8 and 9 at ss, against 10 or 11 and 15), so the emphasis path draws less,
and at tt the supply current is 11 % below the 16 Gb/s lane's 13.63 mA (`signoff sim
signoff/gilda.toml lane --corner tt`, commit 1ddcdc3, schematic). Against the same lane on the
16 Gb/s codes below, the eye moves by no more than 0.011 mA, while the energy drops by 5 to 8 % and
the ripple by 21 to 29 %. The 16 Gb/s codes at ff train td 31 at this commit, against 30 in the
runs below and in the results table of the Gilda overview (clean-clone CI of 382ce28). The
training bench of 93b0da5, which searches BANK16 alone, also gives td 31 on this run's ff
parameter file, so the step does not come from the 8 Gb/s search. Between c8238ed and 93b0da5 the
cells and fitting decks did not change, and the logic's wclk reset did.

### 8 Gb/s on the 16 Gb/s codes

Before BANK8 was trained, the 8 Gb/s lane ran on the 16 Gb/s bank trained at the corner. These
runs are of the schematic with the standard wire load, on the design of commit c8238ed with the
bench of commit 37aae6d, made with `make half-rate` (the same signoff sim commands), two runs at a
time. No model eye was printed then.

| corner | errors | bits | eye height (mA) | eye width (UI) | energy (pJ/b) | supply (mA) | ripple (mV) | rise | fall | td | pcal | ncal | lane CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 254 | 4.476 | 0.940 | 1.157 | 13.23 | 13.3 | 11 | 15 | 24 | 25 | 25 | 868 |
| ss | 0 | 254 | 4.291 | 0.944 | 1.007 | 12.11 | 8.6 | 11 | 15 | 16 | 40 | 38 | 1026 |
| ff | 0 | 254 | 4.710 | 0.940 | 1.375 | 14.97 | 18.2 | 10 | 15 | 30 | 14 | 15 | 969 |

The supply current is within 3 % of the 16 Gb/s lane's (13.63 mA at tt in the clean-clone CI of
382ce28), because the predriver and the units draw about the same charge whatever the rate, so the
energy per bit about doubles. The whole bench took 1069, 1261 and 1187 CPU s at tt, ss and ff
(fits 164 to 190 s of it).

### Ends of the d window at tt

These runs are of the schematic with the standard wire load, on the design of commit c8238ed with
the bench of commit 37aae6d, made with `make window`, two runs at a time.

| run | command | errors | bits | eye height (mA) | eye width (UI) | d_shift_ps | d_after_rise_min_ps | d_before_rise_min_ps | d edges |
|---|---|---|---|---|---|---|---|---|---|
| early end | `signoff sim bench/studies/window.toml window_early --corner tt` | 0 | 381 | 4.452 | 0.832 | -144.1 | 19.3 | 478.8 | 189 |
| late end | `signoff sim bench/studies/window.toml window_late --corner tt` | 0 | 381 | 4.452 | 0.832 | +305.0 | 468.3 | 29.7 | 193 |

ck2's rise at lm84 sits 89.4 ps after its ideal time at tt (median over the short run's rises,
89.0 to 89.5 ps). The edges are placed from the short run, and in the lane run they sat 0.7 ps
(early end) and 0.3 ps (late end) beyond the window's ends, so both runs test slightly outside the
window. The eye and the errors equal those of the lane with d at ck2's falls (4.452 mA, 0.832 UI,
0 errors in the clean-clone CI of 382ce28). The whole bench took 1006 and 1165 CPU s, of which
the short run took 108 and 92 s.
