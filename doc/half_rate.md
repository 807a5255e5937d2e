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

The short run of the early-end bench at tt (schematic, standard wire, commit 37aae6d) puts ck2's
rise at lm84 89.4 ps after its ideal time in steady running (89.0 to 89.5 ps over the rises after
the reset). With the edges at ck2's falls the earliest d pin edge sat 164 ps after a rise, so the
early end moves every d edge by -144 ps and the late end by +305 ps.


No result is recorded yet. The five runs below were started on the design of commit c8238ed with
the bench of this page's commit (standard wire, schematic), two at a time, and none had finished
when this page was written. `half_rate_lane` stays in the pending list until they have run.

| run | command | corner |
|---|---|---|
| 8 Gb/s | `signoff sim bench/studies/half_rate.toml half_rate --corner tt` | tt |
| 8 Gb/s | `signoff sim bench/studies/half_rate.toml half_rate --corner ss` | ss |
| 8 Gb/s | `signoff sim bench/studies/half_rate.toml half_rate --corner ff` | ff |
| early end | `signoff sim bench/studies/window.toml window_early --corner tt` | tt |
| late end | `signoff sim bench/studies/window.toml window_late --corner tt` | tt |
