# Results in detail

These notes go with the results table of the README, from the CI run of commit f20ecf5. Each row
of that table says which bench made it and whether it comes from the schematic or the model.

## Notes on the results

The lane's pcal and ncal now come from the calibration on the model with the comparator's fitted
offset and trim step. At ff that moved ncal from 14 to 15, and the ff eye, ripple and energy by
under 1.2 %. The calibration on transistors is described in
[Impedance calibration](calibration.md).

The pads return to the die, and the die's common mode moves by under 1 mV against the board. The
model's error at ss is 11.5 %. The model still leaves out the serialiser's data-dependent edges,
which earlier reruns of the ss lane named as the other part of that gap
([design failures](failures.md)). The ripple is steady over the compared bits: the first and the
last 64-bit windows are within 2 mV of each other at every corner. At ff it is 22.0 mV, under the
25 mV stretch row but above the 20 mV we aimed at. The dummy at 0.95 of its full size gave 18.6 mV
there in the dummy size sweep
([Design](design.md#supply-decoupling-and-the-dummys-size)), but 0.602 pJ/b at tt, over the
0.6 pJ/b we aimed at, and the lane runs it at 0.9 because that is the least size that holds the
stretch row at every corner. In the sweep the dummy at 0.9 costs about 0.13 pJ/b at tt (0.594
against 0.461 pJ/b without it), where the 800 fF capacitors cost about 0.21 pJ/b. Each part of the
energy comes from the lane's own sense sources, and the three add up to the total within 0.05 %.

The model's own supply ripple in traffic is about twice the transistors', on the host's PRBS31
words rather than PRBS7. Model experiments point to its charge feed, which draws each UI's
charge as one 15 ps triangle, and its wake ring counts every group's charge from the first
serialiser edge after en. Both are open items (`signoff/pending`) and bear on no row.

## CPU time

CPU time of each step in the clean-clone CI run of 382ce28, with every bench and corner side by
side on 8 cores. The dline and emph rows are ngspice's own analysis time; the zcal rows are the
bench's own processes over its four workers. The spec check took 1426 s of wall time, the planted
faults 367 s, and the whole of `.ci/run` 30 minutes (190 CPU minutes).

| CPU time (s) | tt | ss | ff |
|---|---|---|---|
| lane, ngspice | 646 | 645 | 660 |
| lane, fits | 173 | 153 | 206 |
| lane, training | 38 | 38 | 39 |
| model bench, fits | 182 | 137 | 188 |
| model bench, idle and eye runs | 45 | 43 | 43 |
| model bench, Verilator build and training | 63, 11 | 52, 11 | 54, 11 |
| zcal, 30 samples (31 at ss) | 1810 | 2076 | 1984 |
| dline, ngspice | 451 | 469 | 460 |
| emph, ngspice | 100 | 107 | 183 |

The logic bench took 165 CPU s. The zcal bench is still the largest part. Each decision holds the
sample's replicas, vref and Rprec (R20) and each side is measured one code either side of the found
codes (R21); since the run of 2fa0195 (4184, 4081 and 4732 s) each decision stops once it has
settled and both sides are swept at once, with the same decisions and codes (Impedance
calibration, CPU time). It stays over the 1500 s a corner aimed at (open item `zcal_time`), and
the fits over about 2 CPU minutes (open item `fit_time`). Each bench's time-out (`minutes` in
`signoff/gilda.toml`) is at least twice its CPU time at its slowest corner here: lane 80, model 40,
dline 30, emph 20 and zcal 70 minutes.

## Planted faults

Three faults are planted, each a patch applied to a copy of the project, and the sign-off runs all three:
`tests/faults/zcal_one_order.patch` (gilda_zcal keeps one input order) against the logic bench,
`tests/faults/emph_weight_swap.patch` (two rise weights swapped) against row emph_monotonic, and
`tests/faults/baseleg_slip.patch` (every unit's base pull-down resistor a decade low) against row
idle_return_16g. With the slipped leg the calibration on the model fails at tt and ff, the lane
never leaves idle, and the idle bench gives the window's length, 96 word clocks. At ss the leg's
switch keeps it inside the calibration's range, the calibration balances at ncal 7 and the lane
comes back in 23 word clocks, so the fault shows at tt and ff. In the clean-clone CI run of
2fa0195 the patched copy's fits stalled at ff in their levels run, so the fault was not counted;
the fits now fall back to a supply ramp on the driven states and run the rout and wake points with
gmin steps (Design failures, Crossed corners). In the clean-clone CI run of 382ce28 all three
faults were caught.

## Crossed corners

The locked corners pair slow devices with 95 C and the passives at +20 %, and fast devices with
-5 C and -20 %. The shortest bench of each block, the calibration and the whole lane also ran
once, outside CI, at the crossings the specification's ranges allow: ss at -5 C (ss_cold), ff at
95 C and 0.665 V (ff_hot), ss with the passives at -20 % (ss_rc_low) and ff with them at +20 %
(ff_rc_high). The corners are in `bench/studies/crossed.toml`. The runs were made with
`bench/crossed.py run` (the runner behind `make crossed`), a few benches and corners at a time in
separate checkouts, and the [crossed-corner table](crossed.md) names the commit of every run
(schematic).

No locked row was missed at any crossing. t_d spans 7.1 to 73.4 ps with steps up to 2.28 ps and
none backwards, the emphasis reaches 46 % of the main current, the calibration lands within 3.6,
5.1, 9.4 and 0.8 % of 50 ohm over 30 samples (the worst of both sides in both of the lane's
states, with the orders at most 2 codes apart), and the lane runs error-free in 381 bits at every
crossing with an eye of 3.97 to 4.68 mA and 0.49 to 0.73 pJ/b. What failed there on the way:
- the predriver bench lost its operating point at ss_cold, ff_rc_high and the locked ff, and the
  emph bench's settling check failed at ss_rc_low and ff_rc_high. Both decks were mended (the
  predriver's supplies ramp from zero, the emph loop states hold longer).
- the lane's fits lost the timing run's operating point at ss_cold and ff_rc_high, then the
  levels fit ran out of time at ss_cold, and then its rout points' transient fallback stopped with
  a time step too small there. The timing deck falls back to a supply ramp, the driven levels do
  the same, and the rout and wake points run on the sparse solver with gmin steps, so the lane now
  runs at all four crossings.
- a comparator decision of the calibration lost its operating point at ss_cold and the bench
  took it for a met stop condition; such a decision now runs again at a smaller step.

Still missed, and listed in `signoff/pending`: the lane's ripple at ff_rc_high, 25.4 mV, over the
25 mV stretch row (under the 40 mV row), and, as at ss, the predriver's and the serialiser's skew
aims. At ss_rc_low the four clock phases' falling edges lie 2.9 to 3.3 ps from their ideal times
against the 2 ps aim, which matches the duty error of the bench's kit BUFx4 sources. The causes
and fixes are in the [design failures](failures.md), under Crossed corners.
