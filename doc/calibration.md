# Impedance after calibration

The calibration sets pcal so that replica A, the pull-ups of two units into Rprec (1550 ohm), brings
rcal to vref, which is VDD/2. Replica B then sets ncal so that two units' pull-downs match those
pull-ups at the same VDD/2. So what the replicas balance is a pull-up's chord resistance (V/I) with
VDD/2 across it, and a pull-down's against it.

## Two figures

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
(`bench/zcal/lane_state.sp`) drives each group's unit gates at those levels. On the first sample
of every run the same states are measured again behind the predriver at the trained codes
(`bench/zcal/traffic.sp`), and the bench fails if the two differ by more than 0.1 %
(predriver_check_pct).

The pad current comes from the lane's own far end. Over a few bits the bias inductors hold their
current and the module capacitors their charge. The capacitors hold the pattern's mean, which lies
midway between the two steady states, so a pad carries half the difference between the loop
currents of the two states with the pads joined through the junction's 50 ohm.

## Results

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
| samples on the best codes, best_code_samples | 14 of 30 | 3 of 31 | 30 of 30 |
| the same judged on the all-units figure alone | 15 of 30 | 9 of 31 | 30 of 30 |
| the lane's states behind the predriver against the gate levels, predriver_check_pct | -0.0003 % | +0.0048 % | 0.0000 % |
| CPU time, cpu_s | 1854 s | 1618 s | 1613 s |

The all-units figures and codes are the same as before the lane's states were added, because the
calibration did not change. The worst of both is the all-units figure at tt (sample 5, whose
pull-downs are 3.48 % low at pcal 26 and ncal 27) and the lane's states at ss and ff (5.32 % high
at ss, sample 16). Every figure is well inside the specification's 12 %.

## Best codes

The bench measures the sides again at pcal one code either side of the found code (the high states)
and at ncal one code either side (the low states), each with the other code held. A sample is on the
best codes when neither neighbour brings the worst of its figures nearer 50 ohm.

Most misses at ss and half of those at tt come from the lane's states sitting above the all-units
figure, by 4.1 % at ss, 2.3 % at tt and 1.5 % at ff, while the calibration centres the all-units
figure. In a steady state the 47 units that drive the state carry 0.41 VDD and the 15 others 0.59 VDD
(tt), against VDD/4 for all 62 on the bench, and a leg's slope resistance rises with the voltage
across it. So the best of both figures lies above the found code: at ss pcal is one below it in 25
of 31 samples and ncal in 24, at tt each in 15 of 30. At ff the code step (about 2.6 %) is wide
enough that every sample stays on its best codes.

Judged on the all-units figure alone, 9 of 31 samples at ss and 15 of 30 at tt are on the best codes,
the same counts as the reruns in the design review (R21). The found code is then one above the best
in 12 samples for pcal and 19 for ncal at ss and in 15 for each at tt, and below it in one sample for
each code at ss only.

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

## The replica's balance point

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
