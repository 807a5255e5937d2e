# Results in detail

These notes go with the results table of the README, from the clean-clone CI run of commit 3f3f9b7.
Each row of that table says which bench made it and whether it comes from the schematic, the model
or the routed logic.

## Notes on the results

The lane's pcal and ncal come from the calibration on the model with the comparator's fitted
offset and trim step. The calibration on transistors is described in
[Impedance calibration](calibration.md).

The pads return to the die, and the die's common mode moves by under 1 mV against the board. The
model's error at ss is 12.2 %. The model still leaves out the serialiser's data-dependent edges,
which earlier reruns of the ss lane named as the other part of that gap
([design failures](failures.md)). The ripple is steady over the compared bits: the first and the
last 64-bit windows are within 3 mV of each other at every corner. At ff it is 22.1 mV, under the
25 mV stretch row but above the 20 mV we aimed at. The dummy at 0.95 of its full size gave 18.6 mV
there in the dummy size sweep
([Design](design.md#supply-decoupling-and-the-dummys-size)), but 0.602 pJ/b at tt, over the
0.6 pJ/b we aimed at, and the lane runs it at 0.9 because that is the least size that holds the
stretch row at every corner. Each part of the energy comes from the lane's own sense sources, and
the three add up to the total within 0.06 %.

At ff the 16 Gb/s bank now trains td 31 where the CI run of 382ce28 trained 30, and the ff eye width
reads 0.83 UI against 0.84 UI. This is not traced yet. The one change to the logic between the two
runs is the wclk domain's own reset synchroniser, which releases the word clock's flops two wclk
cycles later ([Layout of the logic](flow.md#resets)), and the fits at tt give the same parameters
as before apart from the new idle currents.

The model's own supply ripple in traffic is about twice the transistors', on the host's PRBS31
words rather than PRBS7. Model experiments point to its charge feed, which draws each UI's
charge as one 15 ps triangle, and its wake ring counts every group's charge from the first
serialiser edge after en. Both are open items (`signoff/pending`) and bear on no row.

## CPU time

CPU time of each step in the clean-clone CI run of 3f3f9b7, with every bench and corner side by
side on 8 cores. The dline and emph rows are ngspice's own analysis time; the zcal rows are the
bench's own processes over its four workers. The spec check took 1548 s of wall time, the planted
faults 637 s, and the whole of `.ci/run` 37 minutes.

| CPU time (s) | tt | ss | ff |
|---|---|---|---|
| lane, ngspice | 671 | 670 | 687 |
| lane, fits (the idle run among them) | 206 | 181 | 256 |
| lane, training | 47 | 48 | 44 |
| model bench, fits | 231 | 170 | 227 |
| model bench, Verilator builds and training of both banks | 69, 21 | 60, 18 | 62, 19 |
| model bench, idle and eye runs | 51 | 50 | 49 |
| zcal, 30 samples (31 at ss) | 1814 | 2105 | 2013 |
| dline, ngspice | 504 | 490 | 491 |
| emph, ngspice | 102 | 97 | 212 |

The logic bench took 183 CPU s and the flow bench 679 CPU s (377 s of wall time on 3 cores, the
stock flow and both corners' timing). The zcal bench is still the largest part and stays over the
1500 s a corner aimed at (open item `zcal_time`), and the fits over about 2 CPU minutes (open item
`fit_time`). Each bench's time-out is at least twice the longest time it has taken in a clean-clone
CI, and the comment beside it in `signoff/gilda.toml` names that run. The README lists them.

## Planted faults

Five faults are planted, each a patch applied to a copy of the project, and the sign-off runs all
five. Four are caught in the clean-clone CI run of 3f3f9b7:
- `tests/faults/zcal_one_order.patch` (gilda_zcal keeps one input order), by the logic bench.
- `tests/faults/emph_weight_swap.patch` (two rise weights swapped), by row emph_monotonic.
- `tests/faults/baseleg_slip.patch` (every unit's base pull-down resistor a decade low), by row
  idle_return_16g. The calibration on the model fails at tt and ff, the lane never leaves idle, and
  the idle bench gives the window's length, 96 word clocks. At ss the leg's switch keeps it inside
  the calibration's range, so the fault shows at tt and ff.
- `tests/faults/wclk_reset_from_ckw.patch` (lane control released from ckw_rst_n again), by row
  flow_hold. Its routed logic misses removal from ckw to wclk by about 119 ps at slow.

The fifth, `tests/faults/flow_hold_repair_lost.patch`, takes the hold repair out of the flow and
is not caught. Neither the repair after the clock tree nor the one after global route finds a hold
violation in this logic, so the routed logic meets hold as well without them
([Layout of the logic](flow.md#planted-faults)). It stays in the sign-off and on the open list.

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
