## Modes

After power-on the lane is idle with its reset codes. Software writes 1 to CTRL.start, and the
sequencer checks that ckw runs, trims the comparator, calibrates pcal and ncal, loads them and
wakes the lane into traffic at the rate set in CTRL.rate. STATUS.ready then reads 1. The emphasis
codes come from BANK16 at 16 Gb/s and from BANK8 at 8 Gb/s. Software can write a bank at any time,
and the logic takes it over to the word clock once two samples of it agree.

### Traffic at 16 and 8 Gb/s

At 16 Gb/s a host word is taken at every rising edge of wclk and each bit goes out once, bit 0
first. At 8 Gb/s (CTRL.rate set) a word is taken at every second edge and each bit goes out twice,
so the lane's clocks, data path and driver run exactly as at 16 Gb/s. With CTRL.prbs_en set the
logic's PRBS7 or PRBS31 generator takes the place of the host words.

### Idle, wake and rate switch

In idle the lane's clocks are gated, every unit is off and the keeper parks both pads, while wclk
keeps running and every code stays in the registers and on the lane's pins. A rate switch leaves
traffic in the same way, selects the other code bank and wakes the lane at the new rate.

<!-- include doc/logic.md#Idle, wake and rate -->

### Bring-up

<!-- include doc/logic.md#Bring-up -->

### Impedance calibration

<!-- include doc/calibration.md#opening -->

<!-- include doc/calibration.md#Calibration in the logic -->
