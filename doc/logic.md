# Logic

The logic is synthesisable SystemVerilog in `rtl/`, listed in compile order in `rtl/files.f`, with
`gilda_logic` as its top. It runs on two clocks. The word clock wclk is ckw divided by four inside
gilda_logic, and it runs whenever ckw does, so lane control, the PRBS generator and the 32:8
serialiser keep their clock in idle. The registers, the calibration and the bring-up sequencer run
on the APB clock pclk (25 to 200 MHz). Every signal between the two sides passes two flops, and a
code bank is taken on the word clock only once two samples of it agree. por_n resets the ckw and
wclk side, and each of the two clocks releases it through a synchroniser of its own, so no reset
crosses from ckw to wclk ([Layout of the logic](flow.md#resets)). presetn resets the pclk side.

| module | clock | does |
|---|---|---|
| gilda_prbs | wclk | PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 32 bits a word, bit 0 first; PRBS7 is also the wake filler |
| gilda_ser32to8 | ckw | 32:8, d[7:0] straight from flops, d[0] first; each bit twice at 8 Gb/s |
| gilda_regs | pclk | APB3 registers |
| gilda_zcal | pclk | offset trim, pcal and ncal SARs in both input orders, rail and spread checks, one retry |
| gilda_ctrl | wclk | idle, wake, traffic, drain, rate switch, word_taken, the code bank in use |
| gilda_seq | pclk | bring-up with a time-out in every waiting state, clock-present check |
| gilda_sync | either | two-flop synchroniser |

## Bring-up

Writing 1 to CTRL.start takes the lane out of traffic, waits until it is idle, checks that ckw
runs, calibrates, loads pcal and ncal and asks for traffic. Writing 0 takes the lane back to idle.
The clock-present check waits for three edges of a beat that toggles every 64 word clocks, seen
through the synchroniser on pclk. A missing beat for 1024 pclk cycles sets STATUS.ckw_missing in
any state but idle. With CTRL.cal_override set, the calibration is skipped and CALOVR is loaded.
A code of 0 or 63 is never loaded: the sequencer fails instead and the pins keep their codes.

| state (STATUS[11:8]) | name | leaves on | time-out (pclk cycles) |
|---|---|---|---|
| 0 | idle | start = 1 | none |
| 1 | reset | lane idle | 1024 |
| 2 | clock check | three beat edges | 1024, sets ckw_missing |
| 3, 4, 5 | trim, pcal, ncal | calibration done or failed | 4096 in each |
| 6 | load | next cycle | none |
| 7 | wake | lane in traffic | 1024 |
| 8 | ready | start = 0 or ckw missing | none |
| 9 | fail | start = 0 | none |

A time-out sets STATUS.timeout and ends in fail.

## Calibration

The calibration sequence (the trim, the pcal and ncal SARs in both input orders, the half-code
decision, the checks and the retry) is described in
[Impedance calibration](calibration.md#calibration-in-the-logic).

## Idle, wake and rate

The host asks for idle on txidle, sampled on wclk. Counted in rising edges of wclk after the host
lowers txidle, so that edge 1 is the first to see it low, wake runs as below at either rate.

| wclk edge | event |
|---|---|
| 2 | en high, PRBS7 filler from the all-ones seed |
| 6 | on_dummy |
| 7, 8, 9 | on_main, on_rise, on_fall |
| 21 | word_taken high for one word clock |
| 22 | the first host word is taken |

word_taken is high for exactly one word clock, and the word on `word` at the rising edge of wclk
that ends it is the first host word sent. After that a host word is taken at every wclk edge at
16 Gb/s and at every second edge at 8 Gb/s. Leaving traffic (txidle high, start low or a rate
change) sends two more filler words, then turns off fall, rise, main and the dummy one word clock
apart, with en low together with the dummy. The codes on td, rise, fall, pcal and ncal do not change
over idle. A rate switch is a drain, a change to the other code bank and a wake. With CTRL.prbs_en
set, PRBS7 or PRBS31 takes the place of the host words and word_taken stays low. PRBS31 restarts
from its all-ones seed at every wake.

## Ports of gilda_logic

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| por_n | in | 1 | async | power-on reset, active low |
| ckw | in | 1 | | 2 GHz from div2 |
| pclk, presetn | in | 1 | | APB clock and reset |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 8, 32 | pclk | APB3 request |
| prdata, pready, pslverr | out | 32, 1, 1 | pclk | APB3 response; pready is always high, pslverr on an unmapped address or a write to a read-only register |
| wclk | out | 1 | | ckw / 4, 500 MHz, never stops |
| word | in | 32 | wclk | host word, bit 0 sent first |
| txidle | in | 1 | wclk | idle request |
| word_taken | out | 1 | wclk | the word at the next edge is the first host word after wake |
| d | out | 8 | ckw | to lm84, d[0] first |
| en, on_main, on_rise, on_fall, on_dummy | out | 1 each | wclk | clock gates and unit-group enables |
| td, rise, fall | out | 5, 4, 4 | wclk | codes of the bank in use |
| pcal, ncal | out | 6, 6 | pclk | lane calibration codes |
| cal_on, cal_zero, cal_sel, cal_swap | out | 1 each | pclk | replicas and comparator on, trim phase, replica B, input order swapped |
| cal_pcode, cal_ncode, cal_trim | out | 6, 6, 6 | pclk | replica codes of the first units and offset trim (32 is no correction) |
| cal_trim_half | out | 1 | pclk | the comparator's half-step trim element, high only in the trim's last decision |
| cal_pcode_up, cal_ncode_up | out | 6, 6 | pclk | codes of the replicas' second units, one up during the half-code decision |
| cal_clk | out | 1 | pclk | comparator strobe |
| cmp_out | in | 1 | async | comparator decision |

## Registers

APB3, byte addresses, 32 bits. Bits not listed read 0 and ignore writes.

| address | name | access | fields | reset |
|---|---|---|---|---|
| 0x00 | CTRL | rw | [0] start, [1] rate (1: 8 Gb/s), [2] prbs_en, [3] prbs31, [4] cal_override | 0x00000000 |
| 0x04 | BANK16 | rw | [3:0] rise, [7:4] fall, [12:8] td, used at 16 Gb/s | 0x000009FF (rise 15, fall 15, td 9) |
| 0x08 | BANK8 | rw | same fields, used at 8 Gb/s | 0x000009FF |
| 0x0C | CAL | ro | [5:0] pcal found, [13:8] ncal found, [21:16] trim found | 0x00202020 |
| 0x10 | CALOVR | rw | [5:0] pcal, [13:8] ncal | 0x00002020 |
| 0x14 | STATUS | ro | [0] ready, [1] cal_done, [2] cal_fail, [3] ckw_missing, [4] timeout, [5] retried, [6] idle, [7] rate in use, [11:8] sequencer state | 0x00000040 |
| 0x18 | CALDBG | ro | [5:0] pcal order 0, [13:8] pcal order 1, [21:16] ncal order 0, [29:24] ncal order 1 | 0x00000000 |

cal_done, cal_fail, retried, timeout and ckw_missing hold until start is written again.
cal_fail is also set when the sequencer refuses to load a rail code.

## Logic bench and reset test

`bench/logic.py` builds `tb/logic_gilda.sv` with the logic and the model in Verilator once, then
runs it in ten cases, two at a time, because the model reads its plusargs at time 0. pclk runs at
200 MHz. The expected codes come from the parameter file by the logic's own rule: the trim is the
largest code that still reads high, one code up when half a step above it still reads high, each order's SAR code and half-code decision follow from the
replica's conductance tables, Rprec and the offset left, and the final code is
(h0 + h1 + 3) >> 2. The PRBS references are written into the run folder by `meas/prbs.py`. The
script prints each test as pass or fail, then `failures` and `tests`, and exits non-zero only when
the build or a case cannot run or a test does not report.

| case | plusargs | test | checks |
|---|---|---|---|
| main | +cmp_offset (2.45 trim steps) | reset_release | wclk rises at least two ckw cycles after ckw_rst_n's release (an assertion on every wclk rise), and the wclk domain leaves reset on the second wclk rise |
| | | apb_reset_values | every register's reset value, write and read back, pslverr on 0x1C and on writes to CAL and STATUS, the lane pins at reset |
| | | bring_up | ready with cal_done and no failure flag, pcal and ncal equal to the expected codes, BANK16 on the pins, no rail code, no group on while en is low |
| | | cal_orders | trim as expected, 7 trim strobes with the half-step element on in the last one only, 7 in each order of both SARs, each order's code and the final codes by the rule, the orders parted by the offset left after the trim wherever the rule parts them (pcal's at tt) |
| | | prbs7 | 1280 bits on d against PRBS7 |
| | | prbs31 | PRBS31 on d from its seed, at least 2000 bits |
| | | idle_wake | en and every group off in idle, the wake steps at their word clocks, the first host word taken at most 26 word clocks after txidle falls, PRBS7 filler from the seed while the host word is zero, codes kept |
| | | word_taken | one pulse, host words 0 to 11 on d in order from the word presented at its closing edge |
| | | rate_switch | 16 to 8 to 16 Gb/s, a drain through idle each time, each bank's codes on the pins, bits doubled at 8 Gb/s, host words in order at both rates |
| rprec_open | +rprec=open | rprec_open | cal_fail after one retry, an order on code 0, reset codes kept in CAL and on the pins, the lane never leaves idle, no rail code on the pins |
| rprec_short | +rprec=short | rprec_short | the same with code 63 |
| ckw_missing | +ckw_stop=100000 | ckw_missing | ckw_missing and timeout, no calibration started, the lane never leaves idle |
| override | | cal_override | CALOVR loaded without a comparator strobe |
| | | override_rail | a rail code in CALOVR refused with cal_fail, the pins keep their codes |
| | | restart | start cleared during the pcal search stops the calibration, and the next start calibrates at once |
| cal_between_low, cal_between_high | +cmp_offset (2.45 trim steps), +rprec_ohm | the same | pcal's balance at 25.30 and 25.70 with 0.45 of a trim step left: each order and the final codes by the rule and within 0.75 code of balance; at 25.70 the nearest code, at 25.30 the rule gives 26, a miss it leaves |
| cal_between_mid_offset | +cmp_offset (2.6 steps), +rprec_ohm | the same | balance 25.30 with -0.4 of a step left: half codes 51 and 50, the rule gives 26, a miss it leaves |
| cal_between_not_nearest | +cmp_offset (2.25 steps), +rprec_ohm | the same | balance 25.40 with 0.25 of a step left: the rule gives 26, a miss it leaves, within 0.75 code |

`bench/reset.py` builds `tb/reset_gilda.sv` in Icarus, holds both resets for 20 ns with the clocks
running, releases them, and checks every one of the 27 outputs for x or z in reset and 50 ns
later. por_n starts unknown and is asserted at 1 ps, because the simulator clears a flop with an
asynchronous clear on the clear's edge, where silicon clears it on the level. It prints `unknown_outputs`, the count of outputs unknown at either check.

The planted fault `tests/faults/zcal_one_order.patch` makes gilda_zcal keep the code of input
order 0. The logic bench catches it in bring_up, cal_orders, restart and the between-code cases,
where the found codes no longer follow from both orders.
