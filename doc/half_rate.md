# The lane at 8 Gb/s and at the ends of the d window

The lane bench runs the transistor lane at 8 Gb/s with `--rate 8`. Every bit of the PRBS7 stream
goes to d twice, in order, as gilda_ser32to8 sends it in the half-rate mode, and the eye, the
errors, the ripple and the energy are taken on the 8 Gb/s bits (125 ps UI, energy per 8 Gb/s bit).
The settling time, the latency search and the 4 ns ripple windows keep their length in time. The
model's waveform run sends at 16 Gb/s only, so at 8 Gb/s no model eye is printed.

The codes are those that the logic trains on the model at the corner. Note that the model bench
trains the 16 Gb/s bank only, and its idle bench loads the same codes into the 8 Gb/s bank
(tb/model_idle.sv takes rise8, fall8 and td8 equal to the trained codes when none are given). No
search of the 8 Gb/s bank exists yet, so the 8 Gb/s lane runs on the 16 Gb/s codes.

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

Every run is of the schematic with the standard wire load, on the design of commit c8238ed with the
bench of commit 37aae6d, made with `make half-rate` and `make window` (the signoff sim commands
below, each with its own --out folder), two runs at a time.

### 8 Gb/s

`signoff sim bench/studies/half_rate.toml half_rate --corner CORNER`, two PRBS7 periods of 8 Gb/s bits.

| corner | errors | bits | eye height (mA) | eye width (UI) | energy (pJ/b) | supply (mA) | ripple (mV) | rise | fall | td | pcal | ncal | lane CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 254 | 4.476 | 0.940 | 1.157 | 13.23 | 13.3 | 11 | 15 | 24 | 25 | 25 | 868 |
| ss | 0 | 254 | 4.291 | 0.944 | 1.007 | 12.11 | 8.6 | 11 | 15 | 16 | 40 | 38 | 1026 |
| ff | 0 | 254 | 4.710 | 0.940 | 1.375 | 14.97 | 18.2 | 10 | 15 | 30 | 14 | 15 | 969 |

The energy is per 8 Gb/s bit. The supply current is within 3 % of the 16 Gb/s lane's (13.63 mA at
tt in the clean-clone CI of 382ce28), because the predriver and the units draw about the same
charge whatever the rate, so the energy per bit about doubles. The codes are the 16 Gb/s bank
trained at the corner, as said above. The whole bench took 1069, 1261 and 1187 CPU s at tt, ss
and ff (fits 164 to 190 s of it).

### Ends of the d window at tt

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
