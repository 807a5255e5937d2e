# Impedance calibration

Each unit's pull-up and pull-down is a base leg and six binary legs, and pcal and ncal are common to
every unit of both sides. The calibration circuits sit beside the sides and are powered only while
the logic calibrates (cal_on).

| cell | what it is |
|---|---|
| `replica` | replica A, the pull-ups of two units into the rcal pad, where the precision resistor Rprec returns to ground; replica B, two pull-ups against two pull-downs at an internal node rint; the input select of the comparator (rcal, rint, or vref for the trim) |
| `cmp` | StrongARM comparator with an input-order swap ahead of its input pair, a 6-bit capacitive offset trim and a half-step trim element on its integrating nodes, and a latch that holds the decision through precharge. Its inp is on the replica's node and inn on vref. |
| `vref` | half the supply from two equal 20 kohm resistors with 1 pF |

Rprec is R_unit/2 = 1550 ohm, on the board, so it does not move with the corners. Two units at their
nominal 3100 ohm against it put rcal at VDD/2. The second unit of each replica takes its own code
(cal_pcode_up, cal_ncode_up), one up from the first during the half-code decision that ends each
input order (see Calibration in the logic, below). The comparator's trim step is 2.06 to 2.36 mV at
tt, 2.06 to 2.44 mV at ss and 1.99 to 2.59 mV at ff, and it reaches -69 to +67 mV at tt (`signoff sim
bench/studies/blocks.toml cmp`, schematic, nominal devices, commit 3f95ac1). A code moves the replica node by VDD/4 of its relative
conductance step, 3.4 to 3.5 mV at tt and 2.5 to 2.7 mV at ss.

The half-step element (port th, cal_trim_half in the logic) switches between the two integrating
nodes like trim bit 0, with a 0.025 fF capacitor behind a one-fin switch and park device. The fins
alone weigh about a quarter of a unit, so a 0.05 fF capacitor would have given 0.58 of a step. With
th high the threshold moves by 0.50 and 0.51 of the local step at codes 32 and 31 at ss, 0.54 and
0.56 at tt and 0.59 and 0.66 at ff (nominal cell, bisection on single decisions, schematic). The
element sits on xb while th is low, which moves every code's threshold alike, and the trim takes
that out with the rest of the offset.

## Calibration in the logic

The comparator is trimmed first with both inputs on vref (cal_zero). A 6-bit SAR on cal_trim
finds the largest trim code c that still reads high. One more decision at c with the half-step
element on (cal_trim_half) sits at c + 1/2, and the trim becomes c + 1 when it still reads high
and stays c otherwise. The trim so ends on the nearest code, and the offset left lies within half
a step either side of zero. Then replica A drives Rprec and a 6-bit SAR finds pcal, first in input order 0 and
then with cal_swap set, where the logic inverts each decision. Replica B, with the found pcal on
its pull-ups, gives ncal the same way. Each order ends with one more decision, with the replica's
second unit one code up, so the comparison sits half a code above the order's code c; that
decision d gives the order's threshold in half codes, h = 2c + d. The final code is
(h0 + h1 + 3) >> 2: the offset left after the trim moves the two orders' thresholds apart by the
same amount, and combining them before rounding cancels it. The found code lies within 0.75 code
of balance, and it misses the nearest code in about 12.5 % of balances and offsets spread evenly
over a code each, and in 12 to 15 % with offsets spread over half a trim step either side for trim
steps of 0.5 to 1 code (computed), with the balance a quarter to a half code above a code. Each order's
own code, c or c + 1, is kept in CAL for the checks. Each decision gets 8 pclk cycles of settling
and a strobe of 4 cycles on cal_clk, and cmp_out is read through two flops at the end of the
strobe. A whole run is 35 decisions, 436 pclk cycles (2.2 us at 200 MHz).

A code of 0 or 63 in either order, or two orders more than 4 codes apart, fails the run. The
calibration then starts again from the trim, once. A second failure sets STATUS.cal_fail, the
lane stays idle and pcal and ncal keep their codes (32 after reset).

## Calibration bench on transistors

The zcal bench (`bench/zcal.py`) runs the calibration on transistors over 30 mismatch samples at
each corner, seeds 0 to 29, and at ss one more sample (30) whose comparator input pair carries a
2-sigma offset, +21.2 and -21.2 mV. Every transistor of the replicas, the comparator and both
driver sides gets a threshold offset through BSIM-CMG's delvtrand, drawn normal with sigma 15 mV
from the sample's seed and the device's instance path, so a device has the same offset in every
deck of its sample (`bench/mismatch.py`). A sample then runs in three steps:
- the calibration. The bench runs gilda_zcal's algorithm decision by decision. One ngspice holds
  the replicas and vref at DC and gives the comparator's input levels; a second holds the
  comparator, which decides in a transient of up to 1.2 ns from those levels through the replica's
  775 ohm and vref's 10 kohm and 1 pF. The transient stops once both comparator outputs and the
  latch's output sit within a tenth of VDD of their rails (0.54 to 0.84 ns in at tt, about 1 ns at
  ss), because nothing moves from there until the clock falls. A decision whose transient loses
  convergence runs again at a 2 ps and then a 1 ps step, and one that fails at every step runs
  once more without ngspice's plain Newton start (optran), a setting the sample then keeps. So
  far only one sample needed that, at ff with doubled wire. The recorded decisions are then
  played into gilda_zcal itself in Icarus (`bench/zcal/replay.sv`), which must drive the same
  controls at every one of the 35 strobes and end with the same codes, or the sample fails.
- the impedance. A DC run at the found codes, with both sides in the same offsets, sweeps a load
  current of VDD/4 over 50 ohm (3.5 mA at tt) +-2 mA out of each pad with every unit driving high, and into it with every
  unit driving low; `meas/zout.py` takes the slope between the two ends. Both sides are swept in
  one nested DC run, because a run's first operating point costs far more than the points after it.
- the offset left after the trim, by bisection on the comparator at the found trim, in volts and
  in codes of the replica's own step at the found codes. Six decisions halve the 8 mV about the
  inputs' own difference, and a bound's own decision is taken only when all six fell on one side.

We first ran gilda_zcal inside ngspice through d_cosim, but the co-simulator cannot step back when
the analog solver rejects a time step, and the runs stopped ([design failures](failures.md),
Calibration bench). The unit tests `tests/test_zcal.py` check the bench's algorithm against
gilda_zcal in Icarus on decisions made from numbers, and that a changed decision or a changed final
code is caught.

Results of the zcal bench, schematic, in the CI run of f20ecf5 (ss with its 2-sigma sample, 31
samples). `plots/zout_margin.png` is drawn from the same run by `bench/plot_zcal.py`. Impedance is
both sides in both states; the offset is the worst left after the trim.

| figure | tt | ss | ff |
|---|---|---|---|
| worst impedance error over the samples (at most 12 %) | 3.48 % | 2.81 % | 0.98 % |
| samples (at least 30) | 30 | 31 | 30 |
| calibrations failed | 0 | 0 | 0 | 0 |
| pcal, ncal found | 25 to 26, 25 to 27 | 40 to 41, 38 to 40 | 14, 15 |
| worst offset left after the trim | 4.3 mV, 1.24 codes | 4.9 mV, 1.98 codes | 4.5 mV, 1.02 codes |
| CPU time, three workers beside the other benches | 832 s | 910 s | 1017 s |

Every sample lands within 3.5 % of 50 ohm, against the plan's worst-case budget of 11 %. The
offset left after the trim is below one trim step, and at ss that step is almost two of the
replica's codes, over the one code the plan budgeted (`signoff/pending`, cmp_trim_residual); the two
input orders cancel it, so it does not show in the impedance. At ff some comparator decisions stop
with a time step too small at a 5 ps step and are run again at 2 ps (145 of about 1000).

![impedance margin](../plots/zout_margin.png)

### CPU time

Most of the bench's CPU time goes to the comparator's decisions, 41 a sample (35 for the calibration
and 6 for the offset left). A decision is an operating point under gmin stepping (280 to 390 Newton
iterations at tt) and a transient at 5 ps steps (about 690 iterations to 1.2 ns). Its outcome moves
with any change to that path ([design failures](failures.md), Calibration bench), so the bench keeps
the path and only stops the transient once the decision has settled, which leaves about 440
iterations of it at tt. The offset search takes a bound's decision only when it ends against that
bound, and the impedance decks run KLU and sweep both sides at once, 14 DC analyses a sample in
place of 26.

We ran the bench before (ecb560b) and after (57de271) on the same six samples at tt, side by side
with one worker each (`python3 bench/zcal.py --corner tt --samples 6 --workers 1`, schematic). It
took 620 CPU s before and 393 s after. Every decision, and so every code and the offset left, came
out the same, and no impedance moved by more than 0.006 percentage points. The same check at ss,
through a wrapper that timed each ngspice command, also gave the same decisions, codes and offset
left in all six samples, with impedances within 0.002 points.

The whole bench at tt (`ZCAL_WORKERS=2 signoff sim signoff/gilda.toml zcal --corner tt`, 57de271,
schematic, 30 samples) took 2082 CPU s beside other runs, against 4184 s in the clean-clone CI of
2fa0195 with four workers beside every other bench. Its figures are those of that CI run
(zout_error_pct 2.80 %, 28 of 30 samples on the best codes, orders 2 codes apart, 0.31 codes of
offset left). The CPU time of a run depends on the machine's load: an earlier run at 58c2200, which
differs only in the sweeps' middle points, took 2932 s. In the clean-clone CI of 382ce28, with four workers
beside every other bench, it took 1810, 2076 and 1984 CPU s at tt, ss and ff with the same figures.
A corner still takes more than the 1500 CPU s aimed at (`signoff/pending`, zcal_time).

## Impedance after calibration

The calibration sets pcal so that replica A, the pull-ups of two units into Rprec (1550 ohm), brings
rcal to vref, which is VDD/2. Replica B then sets ncal so that two units' pull-downs match those
pull-ups at the same VDD/2. So what the replicas balance is a pull-up's chord resistance (V/I) with
VDD/2 across it, and a pull-down's against it.

### Two figures

The zcal bench measures each side at the found codes in two states. Both figures are the slope of a
DC sweep of the load current, 2 mA either side of the operating point (`meas/zout.py`), with the
sample's own threshold offsets.

| figure | state of a side | operating point |
|---|---|---|
| zout_bench_error_pct | all 62 units driving high, or all driving low | VDD/4 over 50 ohm out of or into the pad (3.5 mA at tt) |
| zout_traffic_error_pct | the lane's steady high or steady low: 47 units drive the state and 15 the other way | the lane's own pad current in that state (about 2.4 mA at tt) |

zout_error_pct is the worst of both over both sides, both states and every sample, and it is the
figure held to the specification's 12 %.

In a steady state the predriver holds every rise unit of side P low and of side N high, and every
fall unit the opposite, whether or not its code bit is set. The pulses come from m and its delayed
copy, and both are steady. So the trained emphasis codes (rise 11 and fall 15 at every corner, from
the lane bench in the CI run of f20ecf5) do not move the figure. The lane-state deck
(`bench/zcal/lane_state.sp`) drives each group's unit gates at those levels. With the junction's
loop open the two sides share only the supplies, so the deck holds both in the same state and sweeps
them together, and the loop currents are found with the sides in the lane's opposite states. On the
first sample of every run the same states are measured again behind the predriver at the trained
codes (`bench/zcal/traffic.sp`), and the bench fails if the two differ by more than 0.1 %
(predriver_check_pct).

The pad current comes from the lane's own far end. Over a few bits the bias inductors hold their
current and the module capacitors their charge. The capacitors hold the pattern's mean, which lies
midway between the two steady states, so a pad carries half the difference between the loop
currents of the two states with the pads joined through the junction's 50 ohm.

### Results

Zcal bench, schematic: `ZCAL_WORKERS=2 signoff sim signoff/gilda.toml zcal --corner CORNER` at
commit bbf5eb0 (ss with its 2-sigma sample, 31 samples). CPU time is the bench's own processes,
two workers beside other runs.

| figure | tt | ss | ff |
|---|---|---|---|
| zout_error_pct, worst of both (at most 12 %) | 3.48 % | 5.32 % | 1.84 % |
| all units, zout_bench_error_pct | 3.48 % | 2.81 % | 0.98 % |
| the lane's states, zout_traffic_error_pct | 3.25 % | 5.32 % | 1.84 % |
| the lane's states against all units, mean over samples | +2.3 % | +4.1 % | +1.5 % |
| pad current in the lane's states | 2.43 mA | 2.32 mA | 2.55 mA |
| samples on the best codes judged on the worse of both figures, best_code_samples (now best_worst_of_both_samples) | 14 of 30 | 3 of 31 | 30 of 30 |
| the same judged on the all-units figure alone, bench_best_code_samples (now best_all_units_samples) | 15 of 30 | 9 of 31 | 30 of 30 |
| the lane's states behind the predriver against the gate levels, predriver_check_pct | -0.0003 % | +0.0048 % | 0.0000 % |
| CPU time, cpu_s | 1854 s | 1618 s | 1613 s |

The all-units figures and codes are the same as before the lane's states were added, because the
calibration did not change. The worst of both is the all-units figure at tt (sample 5, whose
pull-downs are 3.48 % low at pcal 26 and ncal 27) and the lane's states at ss and ff (5.32 % high
at ss, sample 16). Every figure is well inside the specification's 12 %.

With the trim's half-step decision the same bench gives the figures below
(`ZCAL_WORKERS=4 signoff sim signoff/gilda.toml zcal --corner CORNER`, schematic, ss and tt at commit
65d9a8d, ff at 0d6a2ff). CPU time is four workers beside other runs.

| figure | tt | ss | ff |
|---|---|---|---|
| offset left after the trim, offset_left_codes | 0.34 codes (1.17 mV) | 0.54 codes (1.36 mV) | 0.28 codes (1.27 mV) |
| input orders' codes apart, order_spread_codes (aim under 2) | 2 | 2 | 1 |
| zout_error_pct, worst of both (at most 12 %) | 2.80 % | 5.75 % | 3.45 % |
| samples on the best codes judged on the worse of both figures, best_code_samples (now best_worst_of_both_samples) | 28 of 30 | 2 of 31 | 12 of 30 |
| calibrations failed | 0 | 0 | 0 |
| CPU time, cpu_s | 3820 s | 3162 s | 5772 s |

The offset left is now within about half a step either side of zero, but the orders still reach
2 codes apart. At tt pcal's order 0 reads below order 1 in 23 of 30 samples and never above it, and
ncal's order 0 above order 1 in 17 and never below, whatever the sign of the offset left. That points to a part of the offset that changes with the
input order, which the trim, taken with swap low, cannot see (`signoff/pending`, cmp_trim_residual).
At ff the found codes land on the best codes of the worse of both figures in 12 of 30 samples,
against 30 of 30 in the run above, and zout_error_pct rose from 1.84 to 3.45 %. At tt it is the other way round (28 of 30
against 14). We have not yet looked into why.

### Best codes

The bench measures the sides again at pcal one code either side of the found code (the high states)
and at ncal one code either side (the low states), each with the other code held. At each code it
takes, in each figure, the error of the side furthest from 50 ohm in that code's state, and then
judges the found codes in three ways. A sample is on its best codes when neither neighbour brings
the judged error nearer zero.

| count printed | a code's error is judged on |
|---|---|
| best_lane_states_samples | the lane's own steady states alone |
| best_all_units_samples | all units driving alike alone |
| best_worst_of_both_samples | the worse of the two at that code (a minimax) |

For each judgement the bench also prints how many samples have pcal or ncal above or below their
best code (for example pcal_below_best_lane_states and ncal_above_best_all_units), and samples.csv
keeps each sample's best codes and errors. Runs before these names printed the worst of both as
best_code_samples and the all-units count as bench_best_code_samples, and did not count the lane's
states alone. `python3 bench/zcal.py --recount samples.csv` counts all three again from the sweeps
that a run's samples.csv keeps, and simulates nothing.

In the clean-clone CI of 382ce28 (schematic) the three counts were:

| count | tt | ss | ff |
|---|---|---|---|
| best_lane_states_samples | 10 of 30 | 0 of 31 | 3 of 30 |
| best_all_units_samples | 1 of 30 | 4 of 31 | 12 of 30 |
| best_worst_of_both_samples | 28 of 30 | 2 of 31 | 12 of 30 |

The bench printed the last (as best_code_samples), and the first two were recounted from the same
run's samples.csv. Judged on the lane's states alone, the found codes are one code low in nearly every
sample that misses, and judged on all units alone they are one code high. The two figures pull
the best code apart, and the found code sits between them, so it is the best code only on the worse
of the two. Over the samples, the worst lane-state error was 2.80, 5.75 and 3.17 % at tt, ss and ff
at the found codes, and 1.21, 4.39 and 1.17 % at each sample's best codes on the lane's states alone.
A code one higher for the lane's states would move the all-units figure the other way, so
zout_error_pct is held at the found codes and the balance point stays an open aim
(`signoff/pending`, zout_lane_states).

The lane's states sit above the all-units figure, by 4.1 % at ss, 2.3 % at tt and 1.5 % at ff, while
the calibration centres the all-units figure. In a steady state the 47 units that drive the state
carry 0.41 VDD and the 15 others 0.59 VDD (tt), against VDD/4 for all 62 on the bench, and a leg's
slope resistance rises with the voltage across it. In the run of bbf5eb0 (the first results table
above) the best code on the worse of both figures lay above the found code for pcal in 25 of 31
samples at ss and for ncal in 24, and for each in 15 of 30 at tt. At ff the code step (about 2.6 %)
was wide enough there that every sample stayed on its best codes.

Judged on the all-units figure alone, 9 of 31 samples at ss and 15 of 30 at tt were on their best
codes in that run, the same counts as the reruns in the design review (R21). The found code was then
one above the best in 12 samples for pcal and 19 for ncal at ss and in 15 for each at tt, and below
it in one sample for each code at ss only.

The sides' balance at ss lies just above a whole code (pcal 40.13 and ncal 38.36 with nominal
devices), so a push of under half a code moves the found code up by one. We took the comparator out
to split the pushes: `python3 bench/zcal_balance.py --corner ss --table build/signoff/gilda.sim.zcal/spec/zcal/ss/samples.csv` at commit
3267d3b, with the ss run's samples.csv, schematic, the same offsets, and the 2-sigma sample left out.
Over the 30 samples the pushes are:

| step | pcal, mean and sd in codes | ncal, mean and sd in codes |
|---|---|---|
| the decision and its rounding (found code against the replica's own balance) | +0.07, 0.37 | +0.17, 0.34 |
| the replica against the sides (replica's balance against the sides' balance) | +0.13, 0.26 | +0.30, 0.60 |

For pcal, 0.14 code of the replica's offset is its operating point (40.27 against 40.13 with
nominal devices) and the rest is the replica's own mismatch, two units against the sides' 62.
Replica B matches the pull-downs to the pull-ups at the found pcal, so a pcal rounded up carries
into ncal. With nominal devices and pcal 41, replica B balances at ncal 39.24 where the sides reach
50 ohm at 38.36. That is why ncal misses more often than pcal.

### The replica's balance point

The replica's operating point is not what moves the all-units figure off its best code. A
pull-up's chord resistance at VDD/2 is close to its slope resistance at VDD/4. At ss with nominal
devices, the side's chord at VDD/2 reaches 50 ohm at pcal 40.27 and its slope at VDD/4 at 40.09
(`python3 bench/zout_curves.py --corner ss --codes 39,40,41,42` at commit 3267d3b, schematic),
0.18 code apart.
Moving vref to the lane's own drop would make things worse. A replica balanced with 0.41 VDD across
its pull-up (vref at 0.59 VDD and Rprec scaled to match) would set the chord at 0.41 VDD to 50 ohm,
which is pcal 39.75 at ss, half a code further from the code where the pull-ups' slope at 0.41 VDD
is 50 ohm (42.0). The replica, vref and Rprec are unchanged.

A lower Rprec would move both figures down together. Shifting each sample's figures by the same
amount, a 1.25 % lower Rprec (about 1530 ohm) would take the worst of both from 5.32 % to about
4.1 % at ss, but from 3.48 % to about 4.7 % at tt, whose worst is the all-units figure at -3.48 %,
and from 1.84 % to about 2.2 % at ff. The spread over the samples, 8.1 % at ss from the most
negative all-units figure (-2.81 %) to the most positive lane-state figure (+5.32 %), sets the worst
more than the centre does, so Rprec stays at R_unit/2.
