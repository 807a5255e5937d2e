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

## The window of d

gilda_ser32to8 launches d[7:0] on ckw, and each lm21 of lm84 takes its two bits at the next rise
of ck2, so the logic must hold d stable around that rise at the lane's pins. The flow constrains
d[7:0] to be stable from 30 ps before to 20 ps after each rise (the two `set_output_delay` lines of
flow/constraint.sdc, against ckw, whose rise stands for ck2's).

### lm21's set-up and hold

The lm21 bench (`bench/blocks/lm21.sp`, in the sign-off) measures the window that lm21 itself
needs. Four lm21 share one ck2 pair from kit x4 buffers, the load that lm84 puts on div2, and each
tests one latch with one data direction. Each d input is driven through a kit x2 inverter, and
each q drives a mux41 retimer's input and a wire. A set-up case moves its d edge against a rise of
ck2 and a hold case against the next rise, and all eight cases are bisected together in one
ngspice run of 11 short transients, down to 0.49 ps. Every time is taken at half the supply at
lm21's pins. Set-up is the least time that d may settle before the rise with the new bit still
taken, and hold the least time that d must stay after it with the old bit still taken, so a
negative hold means that d may already change before the rise.

A bit counts as taken when q is on the right side of half the supply 115 ps into the half period
that carries it, which is 115 ps after ck2's rise for d0 and 365 ps after it for d1. mux41's
retimers take q at k270's rise, which the serializer bench puts 115.2, 138.6 and 151.6 ps after
ck2's rise at lm84 at ss, tt and ff (k270_after_ck2_rise_ps, `signoff sim bench/studies/blocks.toml
serializer`, commit 55962cc, schematic), and the earliest of these leaves q the least time to
settle.

| ps, at lm21's pins | tt | ss | ff |
|---|---|---|---|
| set-up, d0 rising | 9.7 | 15.4 | 6.9 |
| set-up, d0 falling | 11.0 | 16.3 | 8.2 |
| set-up, d1 rising | 7.7 | 12.9 | 5.4 |
| set-up, d1 falling | 8.6 | 11.9 | 6.3 |
| set-up, worst (lm21_setup_ps) | 11.0 | 16.3 | 8.2 |
| hold, d0 rising | -8.5 | -13.2 | -5.7 |
| hold, d0 falling | -8.9 | -12.2 | -6.6 |
| hold, d1 rising | -7.1 | -11.3 | -4.2 |
| hold, d1 falling | -6.4 | -9.7 | -5.1 |
| hold, worst (lm21_hold_ps) | -6.4 | -9.7 | -4.2 |

The figures come from the schematic, by `signoff sim signoff/gilda.toml lm21 --corner CORNER` on
commit 390d291, about 44 CPU s a corner. The whole aperture lies before ck2's rise and is 4.0 to
6.6 ps wide. Each latch stores its bit on a node driven by a stacked one-fin clocked inverter, and
that node takes longer to follow d than cg and cgb take to close the latch after the rise. d0
needs 1 to 4 ps more set-up than d1, which fits its store node driving the two-fin output stage
where d1's drives only the one-fin second latch.

The window stays at 30 ps before and 20 ps after each rise. Its set-up end lies 13.7 ps beyond the
worst set-up (ss) and its hold end 24.2 ps beyond the worst hold (ff), more than the 5 ps that the
rows lm21_setup_window and lm21_hold_window ask at every corner.

### The lane at the window's ends at ss and ff

The late end costs the most at ss, where lm21 is slowest, and the early end at ff, where its hold
is latest. Both ran on the 16 Gb/s transistor lane from the schematic, with the standard wire load,
on commit 390d291, side by side (`make window` runs them first).

| run | command | errors | bits | eye height (mA) | eye width (UI) | ck2_rise_delay_ps | d_shift_ps | d_after_rise_min_ps | d_before_rise_min_ps | d edges |
|---|---|---|---|---|---|---|---|---|---|---|
| late end, ss | `signoff sim bench/studies/window.toml window_late --corner ss` | 0 | 381 | 3.824 | 0.816 | 123.7 | +338.4 | 468.3 | 29.6 | 188 |
| early end, ff | `signoff sim bench/studies/window.toml window_early --corner ff` | 0 | 381 | 4.760 | 0.832 | 69.1 | -163.8 | 19.5 | 479.0 | 189 |

In the lane run the edges sat 0.4 ps (late end, ss) and 0.5 ps (early end, ff) beyond the window's
ends, so both runs test slightly outside it. The eye and the errors equal those of the lane bench
with d at ck2's falls on the same commit (`signoff sim signoff/gilda.toml lane --corner ss` and
`--corner ff`, schematic): 0 errors in 381 bits, 3.824 mA and 0.816 UI at ss, 4.760 mA and
0.832 UI at ff, with the same trained codes (rise, fall, td, pcal, ncal 11, 15, 16, 40, 38 at ss
and 10, 15, 31, 14, 15 at ff). The whole bench took 902 CPU s at ss and 978 s at ff, of which the
short run took 69 and 78 s. A transistor run of 381 bits proves no
low error rate, and the margin of the window over lm21's aperture is the stronger evidence.
