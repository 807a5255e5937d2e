# Impedance calibration

Each unit's pull-up and pull-down is a base leg and six binary legs, and pcal and ncal are common to
every unit of both sides. The calibration circuits sit beside the sides and are powered only while
the logic calibrates (cal_on).

| cell | what it is |
|---|---|
| `replica` | replica A, the pull-ups of two units into the rcal pad, where the precision resistor Rprec returns to ground; replica B, two pull-ups against two pull-downs at an internal node rint; the input select of the comparator (rcal, rint, or vref for the trim) |
| `cmp` | StrongARM comparator with an input-order swap ahead of its input pair, a 5-bit capacitive offset trim on its integrating nodes and a latch that holds the decision through precharge |
| `vref` | half the supply from two equal 20 kohm resistors with 1 pF |

Rprec is R_unit/2 = 1550 ohm, on the board, so it does not move with the corners. Two units at their
nominal 3100 ohm against it put rcal at VDD/2. The second unit of each replica takes its own code
(cal_pcode_up, cal_ncode_up), one up from the first during the half-code decision that ends each
input order (see Calibration in the logic, below). The comparator's trim step is 4.6 mV at tt, 4.7
mV at ss and 4.9 mV at ff, and it reaches -74 to +69 mV at tt (`signoff sim bench/studies/blocks.toml
cmp`, schematic, nominal devices). A code moves the replica node by VDD/4 of its relative
conductance step, 3.4 to 3.5 mV at tt and 2.5 to 2.7 mV at ss.

## Calibration in the logic

The comparator is trimmed first with both inputs on vref (cal_zero). A 5-bit SAR on cal_trim
keeps the largest trim code that still reads high, so the offset left is positive and below one
trim step. Then replica A drives Rprec and a 6-bit SAR finds pcal, first in input order 0 and
then with cal_swap set, where the logic inverts each decision. Replica B, with the found pcal on
its pull-ups, gives ncal the same way. Each order ends with one more decision, with the replica's
second unit one code up, so the comparison sits half a code above the order's code c; that
decision d gives the order's threshold in half codes, h = 2c + d. The final code is
(h0 + h1 + 3) >> 2: the offset left after the trim moves the two orders' thresholds apart by the
same amount, and combining them before rounding cancels it. The found code lies within 0.75 code
of balance, and it misses the nearest code in about 12.5 % of evenly spread balances and offsets
(computed), where the offset left is about a quarter or three quarters of a code. Each order's
own code, c or c + 1, is kept in CAL for the checks. Each decision gets 8 pclk cycles of settling
and a strobe of 4 cycles on cal_clk, and cmp_out is read through two flops at the end of the
strobe. A whole run is 33 decisions, 412 pclk cycles (2.1 us at 200 MHz).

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
  comparator, which decides in a 1.2 ns transient from those levels through the replica's 775 ohm
  and vref's 10 kohm and 1 pF. The recorded decisions are then played into gilda_zcal itself in
  Icarus (`bench/zcal/replay.sv`), which must drive the same controls at every one of the 33
  strobes and end with the same codes, or the sample fails.
- the impedance. A DC run at the found codes, with both sides in the same offsets, sweeps a load
  current of VDD/4 over 50 ohm (3.5 mA at tt) +-2 mA out of each pad with every unit driving high, and into it with every
  unit driving low; `meas/zout.py` takes the slope between the two ends.
- the offset left after the trim, by bisection on the comparator at the found trim, in volts and
  in codes of the replica's own step at the found codes.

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
| calibrations failed | 0 | 0 | 0 |
| pcal, ncal found | 25 to 26, 25 to 27 | 40 to 41, 38 to 40 | 14, 15 |
| worst offset left after the trim | 4.3 mV, 1.24 codes | 4.9 mV, 1.98 codes | 4.5 mV, 1.02 codes |
| CPU time, three workers beside the other benches | 832 s | 910 s | 1017 s |

Every sample lands within 3.5 % of 50 ohm, against the plan's worst-case budget of 11 %. The
offset left after the trim is below one trim step, and at ss that step is almost two of the
replica's codes, over the one code the plan budgeted (`signoff/pending`, cmp_trim_residual); the two
input orders cancel it, so it does not show in the impedance. At ff some comparator decisions stop
with a time step too small at a 5 ps step and are run again at 2 ps (145 of about 1000).

![impedance margin](../plots/zout_margin.png)
