Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and worked concrete
cases through it. A second reading of the plan and the specification added cases S1 to S4, and a
reading of the first lane's netlists and CI logs added R7 to R11, and a reading of the trained lane
with reruns of its ss lane added R12 to R18, and a reading of the calibration on transistors
added R19 to R25, and a reading of the flow, budget and half-rate runs added R26 to R30, whose rows
follow here as their fixes are built. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers
it. Figures name their run; "lane" means ``signoff sim signoff/gilda.toml lane`` on the schematic
netlist, and "behavioural lane" means ``bench/lane.py --behavioural``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The predriver, pulse gates and delay line draw charge only on data transitions (about 0.5 pC
       each). A PRBS7 burst of seven transitions is shorter than a quarter period of the 2 nH / 50 pF
       supply loop, so the decap alone supplies it, which gave 95 mV at tt and 112 mV at ff against
       40 mV.
     - serious
     - Ripple is budgeted as data-dependent charge per transition. The predriver carries a balancing
       dummy driven by tog, which toggles exactly in the UIs where the data does not (see S3), so
       every UI draws about the same charge. The 50 pF decap is split into 40 pF direct and 10 pF
       behind 14 ohm, from a sweep at ff (R13).
     - Lane at tt with every emphasis code on: 16.5 mV. With the dummy disconnected (tog held low in
       a copy of the lane): 27.1 mV. With the whole decap direct (49 pF and 1 pF) the power-on ramp
       left the supply loop ringing between 0.49 and 0.96 V at 4 ns and the run stopped at 5.0 ns, so
       the damped part is what settles the supply. The ripple row is judged at every corner in CI
       (README). The split was swept at ff on the lane (README): all 50 pF direct gave the least
       ripple in traffic, 14.9 mV, and 40 and 10 pF 16.7 mV.
   * - R2
     - Rprec returns to ground, so in the pull-down step the replica and Rprec both go to ground, rcal
       sits at 0 V for every code and ncal ends on a rail (-19 % or +29 % impedance).
     - serious
     - Calibration as DDR ZQ calibration does it: pcal against Rprec, then replica B (a pull-up at the
       found pcal against pull-down legs) against vref for ncal.
     - The zcal bench (schematic, 30 mismatch samples a corner, CI run of f20ecf5): replica B at
       the found pcal gives ncal in every sample, and both sides' impedance in both states, pull-up
       and pull-down, lies within 3.48 % at tt, 2.81 % at ss and
       0.98 % at ff of 50 ohm.
   * - R3
     - The comparator's offset (about 8 codes sigma at ss) clips one input order at a rail, so the
       swap average is 7 codes off, +12 % from this term alone.
     - serious
     - Offset trim with both inputs on vref before the SAR; 6-bit cal legs over 0.5 to 1.75 times
       the nominal conductance; the SAR returns the nearest code; a rail code fails the calibration.
     - The comparator (``cells/cmp.sp``) trims 6 bits in steps of 2.06 to 2.44 mV over
       -70 to +68 mV at ss (``signoff sim bench/studies/blocks.toml cmp --corner ss``). In the zcal bench every
       sample trims, none ends an order on a rail, and the 2-sigma input-pair sample at ss (sample
       30) calibrates like the others. The trim ends with a half-step decision (R20), so the offset
       left is within half a step of zero, up to 0.34, 0.54 and 0.28 codes of the replica's own step
       at tt, ss and ff; the two orders cancel it (R15). The logic bench's ``cal_orders`` test checks
       the logic with a 2.45-step comparator offset on the model.
   * - R4
     - wclk came after the idle gate, so in idle the sequencer lost its clock and the lane never woke.
       An asynchronous gate could also send a runt pulse into div2.
     - serious
     - div2, ckw and wclk never stop. div2's reset comes from power-on through two flops on k0, so
       ck2 first rises on the third k0 rising edge after por falls. Idle gates only the lm21 clocks
       and the mux41 phases (en).
     - The lane starts div2 from power-on at every corner with no initial condition on its nodes.
       The logic runs wclk, gilda_ctrl and gilda_prbs from ckw, and the sequencer on pclk; the
       logic bench's ``ckw_missing`` test stops the bench phases and sees ckw_missing and timeout
       with the lane kept out of traffic.
   * - R5
     - With Rprec open every decision says "too strong", pcal ends at 0 with no time-out, and the
       lane sends traffic at 64.7 ohm with no flag.
     - major
     - A rail code in either order, or two orders further apart than the trim allows, fails the
       calibration; it is retried once, then the lane stays out of traffic and reports it.
     - Logic bench tests ``rprec_open`` and ``rprec_short`` (the model's replica with the precision
       resistor open or shorted): the calibration fails in both orders, is retried once, sets
       cal_fail, keeps the reset codes on the pins and in CAL, and the lane never leaves idle. The
       planted fault ``tests/faults/baseleg_slip.patch`` (every unit's base pull-down resistor a
       decade low) makes the calibration on the fitted model fail at tt and ff, the lane stays in idle and
       row idle_return_16g fails with the idle window's length, 96 word clocks (R19); at ss the
       leg stays inside the calibration's range. The fault is in the sign-off. The bench's own
       algorithm fails an open precision resistor after one retry as gilda_zcal does
       (``tests/test_zcal.py``).
   * - R6
     - With the relaxation frequency taken from the input current, any undershoot slowed the fall,
       so fall emphasis would train to zero and the technique would never show.
     - major
     - The optical model is the two rate equations of carriers and photons, so the relaxation
       frequency follows the photon density. It loses 5.0 dB at 8 GHz at the 5 mA bias and falls
       more slowly than it rises (30 ps rise, 43 ps fall, 20 to 80 %).
     - ``bench/optics_fit.sp``; a falling edge with a 25 ps undershoot reaches 50 % in 24.6 ps
       against 31.1 ps without. ``make fallscan``: at ss the behavioural lane's eye height grows
       over every fall code, from 3.17 mA at code 0 to 3.73 mA at code 15 (plots/fallscan_ss.png).
   * - S1
     - ser32to8 launches d[7:0] from ckw with an unstated delay (100 ps at fast to 260 ps at slow),
       while lm21 samples at the rising edge of ck2. The lane bench drives d itself, so every row
       passes while the assembled lane would take changing bits at slow.
     - major
     - The window is stated for the logic: d[7:0] must be stable from 30 ps before each rising edge
       of ck2 until 20 ps after it, at the lane's pins, which covers lm21's set-up (measured 11.0 ps
       at tt, 16.3 ps at ss, 8.2 ps at ff) and hold (-6.4, -9.7 and -4.2 ps) with over 5 ps to
       spare. The flow constrains the outputs to it at both corners.
     - Bench lm21 measures the set-up and hold at every corner (rows lm21_setup_window and
       lm21_hold_window), and the 16 Gb/s lane gave 0 errors in 381 bits with d at the late end at
       ss and at the early end at ff (commit 390d291, schematic). The routed logic meets the window
       with 257.0 / 154.5 ps to spare at slow and 367.8 / 66.6 ps at fast (set-up / hold side, flow
       bench, commit 05b819a).
   * - S2
     - The wake budget counts no pclk latency. At a 100 MHz pclk a request waits up to two pclk
       periods (10 word clocks), so 24 becomes 34 word clocks against 32.
     - major
     - Idle, wake and traffic control will run on wclk, which never stops; only configuration and
       calibration stay on pclk. The wake time is counted from the request, with the bench at the
       slowest allowed pclk.
     - Idle, wake and traffic run on wclk in gilda_ctrl, counted from txidle. The model bench's
       idle return runs with pclk at 25 MHz: 7 word clocks at 16 and at 8 Gb/s at ss and ff
       (``signoff sim signoff/gilda.toml model``, model figures).
   * - S3
     - tog as the XNOR of successive bits, seen only as a level, does not toggle during runs: 1111
       and 1010 differ by the whole 0.5 pC each UI, about 88 mV at ff, and 1100 switches the dummy
       with the data.
     - serious
     - mux41 carries a second 4:1 mux, matched to the data mux and fed with q0, !q1, q2 and !q3 from
       the same retimers. Its output toggles exactly in the UIs where the data does not, and drives
       the predriver's dummy.
     - ``bench/blocks/serializer.sp``: tog compared with the expected sequence over 862 bits at tt,
       ss and ff, no error. R1's lane runs give the ripple with and without the dummy.
   * - S4
     - If the host holds its word at zero during wake, the driver sends a steady low for 48 ns and
       the coupling capacitors drift, so the first zeros of traffic sit above the slicing level.
     - major
     - The units will be enabled only once the pipeline is full, PRBS7 filler is sent until
       traffic starts, and the first host word taken is signalled. The idle-return bench will hold
       the host word at zero during wake.
     - gilda_ctrl enables the groups only after the pipeline is full, sends PRBS7 filler from the
       seed until traffic and flags word_taken. The logic bench's ``idle_wake`` test checks the
       filler with the host word at zero, and the model bench's idle return holds the host word at
       zero during wake.
   * - R7
     - A disabled emphasis unit held P = N, an enabled one P = 0, N = 1 (rise) or P = 1, N = 0
       (fall), so the pads' static differential moved with the codes (169 mV for rise 15, fall 0),
       every code change during training stepped the coupling capacitors' charge, and wake started
       with up to 1.1 mA of junction offset.
     - major
     - A disabled unit holds its group's steady level on both sides, so every code leaves the same
       static pattern. The lane bench's starting charge of the coupling capacitors is code-free.
     - ``bench/blocks/emph.sp``: static_spread_mv, the spread of the pads' static differential over
       codes (0, 0), (15, 0), (0, 15) and (15, 15), is a row of the project's own (at most 5 mV):
       0.005 mV at tt.
   * - R8
     - t_d was taken at the edge outputs into 1 fF stand-ins and from side P only, and the
       predriver's taper lost a 16 ps pulse at ss, so td_low and td_step failed at the unit gates.
     - serious
     - The pulse is formed in the predriver's last stage from the main level and its delayed copy,
       so only full-width levels cross the tapers. The dline bench drives the real predriver into
       both real driver sides and takes every pulse at the unit gates.
     - ``bench/blocks/dline.sp`` at tt, ss and ff: shortest pulse 10.7, 15.3 and 8.3 ps, longest
       63.1, 100.4 and 40.8 ps, largest step 2.1, 3.3 and 1.3 ps, none backwards. The first
       predriver's width transfer at ss is in ``doc/failures.md``.
   * - R9
     - The ff lane ran past the bench's time-out in a CI run on a slower machine, and fits at full
       lane cost would add 1300 to 2400 s.
     - serious
     - Fits are one ngspice run a block with codes stepped inside the run. The lane runs at a
       1.5 ps largest step from a supply that starts up, and 48 settling bits instead of 127.
       The cause of the step limit at ff was not found (``doc/failures.md``).
     - Each bench prints its CPU time (cpu_s, fit_cpu_s, train_cpu_s, model_cpu_s). The fits still
       take 466 to 713 CPU s against a few minutes (``signoff/pending``).
   * - R10
     - The planned model-row fault moved only static levels that the model computed from unit
       counts, so the model could not see it.
     - major
     - The model takes each side's static levels for every state and code from fits of the
       predriver and both sides, and the unit conductance tables for pcal and ncal.
     - ``bench/fits.py`` writes the lev_* and g_* tables at each corner. The planted base-leg fault
       comes with the calibration circuits (``signoff/pending``).
   * - R11
     - One idle input switched the leg enables of all 124 units at once, about 6.4 mA, which would
       ring the supply by 65 mV peak to peak, and the model fed only a Thevenin driver.
     - major
     - Separate enables on_main, on_rise, on_fall and on_dummy, turned on one word clock apart by
       gilda_ctrl. The model's supply takes the fitted static current of each wake stage.
     - Logic bench ``idle_wake`` (the stages at their word clocks). Model bench idle return, 7 word
       clocks at both rates at ss and ff. The model's supply ripple does not yet agree with the
       schematic's (``signoff/pending``).
   * - R12
     - The pads' 150 fF returned to the board's ground, so with the predriver's P/N skew at ss the
       pads' common-mode charge went through the bondwires and the die's common mode moved 329 mV
       against the board. The model, whose supply has no common mode, could not follow it.
     - major
     - Pad and ESD capacitance returns to vss_die, and the bench's phase buffers sit on a
       die-referenced supply as the logic's sources do. Each bondwire carries 1 kohm in parallel,
       because with nothing else tying the die's common mode to the board trapezoidal integration
       rang it at half the step rate (``doc/failures.md``). The lane bench prints cm_bounce_mv.
     - CI run of 689ad75 (schematic, 381 bits a corner): cm_bounce_mv 0.56, 0.63 and 0.43 mV at
       tt, ss and ff, against 329 mV on the ss lane before; the ss eye 3.84 mA against 3.74 mA in
       the CI run of 6cbe53b, and the model's error at ss 11.5 % against 14.5 %.
   * - R13
     - The trained lane's energy rose to 0.662 pJ/b at tt, a third of it in the balancing dummy's
       two 800 fF capacitors (about 0.21 pJ/b) and a third in the units' static current, and the
       decap's damping had never been swept.
     - major
     - The dummy is built of gates (R17). The decap split and its damping were swept at ff on the
       lane, then the dummy size at every corner (``make sweep``). The lane bench prints the energy
       of the driver sides, of the emphasis path with the predriver and dummy, and of the clocks
       with the serialiser, from sense sources in the lane.
     - CI run of 689ad75: 0.594, 0.514 and 0.712 pJ/b at tt, ss and ff. At tt 0.271 pJ/b in the
       driver sides, 0.314 in the emphasis path with the predriver and dummy and 0.009 in the
       clocks with the serialiser, within 0.05 % of the total. The sweep (README, decap and dummy
       tables) chose 40 pF direct and 10 pF behind 14 ohm and a dummy at 0.9 of full size; at
       0.95 the ff ripple is 18.6 mV but the tt energy 0.602 pJ/b, so no swept size meets both
       the 20 mV and the 0.6 pJ/b aimed at.
   * - R14
     - The fits took 570 to 690 CPU s a corner and ran twice a corner (lane and model benches),
       about a third of CI's CPU time, with the zcal bench still to come.
     - major
     - The levels fit runs four codes and a check where a code moves the pads and code 0 with a
       check at 15 elsewhere, with one ``ac`` run for the output resistance. One timing run, with
       each side's units as their data gates alone, takes the long pulses at nine codes and the
       one-UI runs at nine, and a short run with both sides gives the gate edges and checks the
       widths. Every fit prints its CPU time.
     - CI run of ba20f4e: 401 to 459 CPU s a corner (510 to 786 s before). CI run of 689ad75:
       240 to 338 s, and 194 and 198 s at tt with one bench at a time; the pulses within 0.13 ps
       of the earlier fits outside signoff (the pulse after a one-UI run 4.4 ps apart at ss code 20,
       where it vanishes), the levels, resistances and charges unchanged, and the model's error
       1.3, 11.5 and 1.0 %. The aim of about 2 CPU minutes is not met after three recorded
       attempts (open item ``fit_time``); the run took 33 minutes, against 41 before.
   * - R15
     - Each input order of the calibration ends on the last code before its threshold, so the
       rounded mean of two whole-code orders can sit almost a code (2 % at tt, 2.6 % at ff) from
       balance, and the pull-down's worst case reaches 13 to 14 % against 12 %.
     - serious
     - A final half-code decision in each order, with the replica's second unit one code up. Each
       order keeps its result in half codes (h = 2c + d), and the final code is
       (h0 + h1 + 3) >> 2, so the two orders are combined before anything is rounded.
     - Logic bench (``signoff sim signoff/gilda.toml logic``, model with typical parameters), with
       pcal's balance set between two codes through Rprec. cal_between_low (balance 25.30) and
       cal_between_high (25.70) with 0.9 of a trim step left, and cal_between_mid_offset (25.30,
       0.6 of a step left), put pcal and ncal on their nearest codes (25 and 25, 26 and 26, 25
       and 25). cal_between_not_nearest (25.40, 0.25 of a step left) keeps a miss that the rule
       leaves, with pcal at 26. Every case checks each order's code and the final codes against the
       rule and within 0.75 code of balance. Computed over balances and residual offsets spread
       evenly over a code, the found code misses the nearest code in 12.5 % of cases and lies at
       most 0.75 code from balance (12.8 % and 0.753 code on the tt pcal tables), against 25 %
       and a code when each order is rounded first (Design failures, Logic). On transistors the zcal
       bench's worst of 30 samples is 3.48 % at tt, 2.81 % at ss (31 samples) and
       0.98 % at ff against 12 %, in the CI run of f20ecf5.
   * - R16
     - A zcal bench that simulates both driver sides through every calibration costs 150 s or more
       a calibration, past any time-out for 30 samples a corner.
     - serious
     - The calibration transient holds only the replicas, vref and the comparator, the sides'
       impedance is a DC run at the found codes with the same offsets, and t_d and the static
       levels are fitted cheaply (R14).
     - The zcal bench runs a sample's calibration as 33 comparator decisions, each a DC operating
       point of the replicas and a 1.2 ns transient of the comparator alone, then one DC run of both
       sides. A sample costs about 35 CPU s, a corner 832 to 1017 CPU s with three workers in the
       CI run of f20ecf5. The calibration inside ngspice through d_cosim was tried first and stopped
       (Design failures, Calibration bench).
   * - R17
     - The dummy's ideal capacitors scale with cscale while the data charge they balance is gate
       charge that follows VDD, so the full dummy over-balanced ss and under-balanced ff, and its
       charge did not follow the emphasis codes.
     - major
     - The dummy is two tapers into the data gates of 94 units, with emphasis segments of 1.3 units
       a code unit behind nand gates on the code bits. It is a cell of its own (``balance``)
       beside the predriver.
     - The charge deck of the fits (predriver, dummy and both sides, pads open, td near 27 ps): the
       charge that follows the data is -3.7 and -1.8 fC at tt (codes 0/0 and 15/15), 38.6 and 20.4
       fC at ss and -18.7 and 31.4 fC at ff, against -23, +72 and +61 fC for the 800 fF capacitors
       at 15/15. In the CI run of 689ad75 the ripple is 17.2, 11.5 and 21.9 mV at
       tt, ss and ff.
   * - R18
     - The bondwires started at 6 mA while traffic draws about 14 mA, and the groups came on
       together at the first bits, so the compared bits began on a start-up ring (27.6 mV from 4 to
       8 ns at ss against 13.5 to 15.5 mV after).
     - major
     - The bondwires start at the traffic current from the fits, and a bench sink draws the
       difference until the groups come on, holds 500 ps and fades out over 1.5 ns. The lane bench
       prints the ripple of the first and the last 64-bit window beside the whole, and the model
       bench prints the wake's ring (wake_ripple_mv).
     - CI run of 689ad75: the first and last 64-bit windows of the compared bits give 15.0 and
       16.7 mV at tt, 10.0 and 10.9 mV at ss and 21.6 and 21.1 mV at ff. The model's wake ring
       (84.8 to 139.0 mV) is overstated by the model's charge feed (open item
       ``model_wake_charge``).
   * - R19
     - The idle-return figure counted the word clock after which every compared bit was right,
       filler and host words alike. The first host word is taken at wclk edge 22, so the lane
       carried no traffic before about word clock 23, while the rows read 7. Holding host words
       back past 32 word clocks would not have moved the figure, and with the base-leg slip the
       bench stopped at the failed bring-up with no figure.
     - serious
     - idle_words is the later of the word clock in which the first host bit is sampled at the
       eye's sampling point and the one after which every bit is right. The old figure stays as
       clean_words. A failed calibration or a bring-up time-out gives the idle window's length
       (96 word clocks), and the bench ends normally.
     - Model bench at tt on ``model/params_tt.txt`` (commit 519a03e): idle_words 23 at both
       rates, clean_words 7. Logic bench case ``settle_held``: gilda_ctrl with SETTLE_WORDS at 40
       gives idle_words_16g = 51 against the row's 32, and clean_words_16g stays at 7. The base-leg
       slip fails row idle_return_16g with 96 word clocks at tt and ff, while at ss the
       calibration still balances at ncal 7 (model bench on a patched copy at each corner, commit
       86fdbe2), and the fault check of the clean-clone CI of 382ce28 counts it as caught.
   * - R20
     - The 5-bit trim kept the largest code that still read high, so the offset left lay between 0
       and one step (4.9 mV at ss, 1.98 replica codes) and the two orders sat up to 4 codes apart
       against SPREAD_MAX = 4. The decide deck had a fixed 150 fF on both inputs.
     - serious
     - A 6-bit trim of 64 unit elements (2.06 to 2.44 mV a step at ss) and a final half-step
       decision on a half element of its own, so the trim keeps the nearest code. The decide deck
       holds the sample's own replicas, vref and Rprec, so each input reaches the comparator through
       the replica's select and rint's real load. SPREAD_MAX stays 4.
     - zcal bench (schematic, commits 65d9a8d and 0d6a2ff): offset left at most 0.34, 0.54 and 0.28
       codes at tt, ss and ff, order spread 2, 2 and 1 codes, no calibration failure. The orders still
       reach 2 codes apart at tt and ss: pcal's order 0 reads below order 1 in 23 of 30 samples at
       tt and never above, which points to an offset that changes with the input order and that a
       trim with both inputs on vref cannot see (open item ``cmp_trim_residual``).
   * - R21
     - The zcal bench measured each side with all 62 units driving the same way at VDD/4 of drop,
       a state the lane never holds. Reruns of its impedance decks one code either side found the
       found codes the best in 15 of 30 samples at tt, 9 of 31 at ss and 30 of 30 at ff.
     - major
     - Each side is also measured in the lane's own steady high and steady low (47 units drive the
       state, 15 the other way, the pad current of the junction's loop), and zout_error_pct is the
       worst of both. The bench measures one code either side of the found codes and prints
       best_code_samples (since R30 three counts under their own names). The replica's operating point is not the cause: a pull-up's chord at VDD/2
       and its slope at VDD/4 reach 50 ohm 0.18 code apart at ss, and a balance point at the lane's
       own drop would move the found code half a code further from the lane's best. The lane's
       states sit 1.5 to 4.1 % above the all-units figure because a leg's slope resistance rises
       with the voltage across it, so the replica, vref and Rprec are unchanged
       (doc/calibration.md).
     - zcal bench at tt, ss and ff (schematic, commit bbf5eb0): worst of both 3.48, 5.32 and
       1.84 % against 12 %; samples on the best codes 14 of 30, 3 of 31 and 30 of 30. The gap over
       the plan's 3 % for voltage non-linearity at ss is open item ``zout_lane_states``.
   * - R22
     - Each load bit of the delay line was a capacitor of its weight less one 0.15 fF wire, with one
       wire on every bit net whatever its weight, so at 0.30 fF the weights broke (the 15 to 16 step
       went flat and the ss step passed 4 ps). The range had under 1 ps of margin at both ends
       (15.3 ps at ss against 16, 40.8 ps at ff against 40).
     - serious
     - Each bit is 2^k unit loads, each a one-fin transmission gate, a gate-capacitance load, a
       bleed and its own wire, so every parasitic follows the weight. The loads are transistor
       gates, which track the supply and process rather than cscale, so the range at ss is 1.8 times
       that at ff instead of 2.7 and 5 bits reach both ends. The first stage is larger for a shorter
       fixed path, and the code complements grow with the weight.
     - dline bench (schematic, commit 752a188): t_d 8.75 to 57.62 ps at tt, 13.01 to 80.06 ps at ss
       and 6.94 to 44.59 ps at ff, largest step 1.79, 2.49 and 1.42 ps, none backwards. A run at
       0.30 fF outside CI (doc/design.md, Delay line): 14.30 to 101.04 ps at ss with steps up to
       3.31 ps, none backwards. The lane at ss and ff with the new line: 0 errors in 381 bits each.
   * - R23
     - The wire load cw reached only the lane deck. The fits wrote 0.15 fF from the lane's
       defaults, the dline and emph decks set it on each instance and the zcal decks took the
       subcircuit default, so a doubled-wire study would have shown t_d, emphasis, impedance and
       model figures that never moved.
     - serious
     - One setting file in ``bench/wire/`` (standard 0.15 fF, doubled 0.30 fF), named in
       ``[vars]`` and included through ``[spice]`` by ``signoff/gilda.toml`` and the study
       configurations, so ``-D wire=doubled`` changes every deck of a run. Every instance in the
       lane, fit, zcal, dline, emph and block decks passes cw={cw}, no deck sets cw, and the fits
       record the load in the parameter file. Every analog bench prints wire_load_ff.
     - ``tests/test_wire_load.py``: with the doubled setting, every deck that the lane, fits and
       zcal benches write and every deck that signoff runs passes it on every cell instance; the
       default is 0.15 fF; a missing, garbled or repeated setting stops the bench. Runs at tt on the
       schematic (``signoff sim signoff/gilda.toml BENCH --corner tt``, commit 088e38c): with the
       standard setting dline, emph, zcal, the model and the lane print wire_load_ff = 0.15 and the
       figures from before the change, those of runs of ecb560b for dline, emph and the model (t_d
       8.75 to 57.62 ps, 46.6 % of emphasis, idle return in 23 word clocks) and those of the
       clean-clone CI run of 2fa0195 for zcal and the lane (2.80 % over 30 samples, 0 errors and a
       4.45 mA eye), and ``bench/fits.py --corner tt`` rewrites ``model/params_tt.txt`` with the
       wire_load line added and every fitted value unchanged. With ``-D wire=doubled`` the dline
       bench prints 0.3 and t_d 9.50 to 69.84 ps, the 0.30 fF row of its earlier study, the emph
       bench prints 0.3 and equal figures, since it takes operating points only, and the zcal bench
       prints 0.3 and a worst impedance error of 3.16 % against 2.80 % (commit 088e38c).
   * - R24
     - signoff/ held the block benches and the crossed corners, design studies that CI never ran
       whole, and the crossed-corner configuration would have failed (no lane at ss_cold).
     - major
     - The studies live in bench/studies/ with their make targets (``make blocks``,
       ``make crossed``). The crossed-corner table names its commit and make target.
     - signoff/ holds only gilda.toml, its locked limits and the pending list.
   * - R25
     - The clean-clone CI of 5263b6a took 49 minutes; the emph bench stepped its static states
       through a 1 ps transient (791, 1364 and 1217 s of ngspice) and its planted fault reran it at
       every corner.
     - major
     - The emph bench takes one DC operating point a state (source stepping first, gmin stepping
       only at the cold crossing, a short transient only where both fail), with every figure within
       0.04 % of the transient's. Every planted fault is aimed at the shortest bench that shows it:
       the logic bench, the emph bench and the model bench.
       The zcal bench stops each decision once its outputs have settled and sweeps both sides in
       one nested DC run, with the same decisions, codes and offsets.
     - emph bench (schematic): 53, 43 and 111 s of ngspice at tt, ss and ff beside other runs,
       against 183, 449 and 523 s for the transient deck on the same machine; the weight swap still
       fails emph_monotonic with 2 steps backwards. zcal at tt on 6 samples: 620 CPU s before and
       393 s after, every decision the same. The clean-clone CI of 382ce28 took 30 minutes on 8
       cores, zcal 1810, 2076 and 1984 CPU s at tt, ss and ff against 4184, 4081 and 4732 s in the
       CI of 2fa0195 (doc/results.md, CPU time); zcal is still over the 1500 s a corner aimed at
       (open item ``zcal_time``).
   * - R26
     - The budget charged the 5 mA bias at its 0.25 V across the 50 ohm junction alone, so the
       slope-normalised efficiency read 38.9 % at tt. "A Differential Push-Pull Voltage Mode Driver
       for Vertical-Cavity Surface Emitting Laser" (Section 5.4, eq. 5.5) draws the bias from its
       own supply, and its Table 5.1 gives 18.72 % from 1.36 mW of light at 0.3 mW/mA over 24.2 mW.
       The idle current of ckbuf and div2, which run in idle, was printed by no bench, so the budget
       failed on it, and ``make test`` did not run the budget.
     - major
     - The bias power is the bias current times a stated bias supply, 2.75 V as in the thesis,
       because the specification states none; it is a parameter of the budget script, and the
       junction-only figure stays as a row named so. The fits gain an idle run (clocks running, en
       low, every enable off) of the clock supply and of the delay line, edge gates and dummy, which
       the lane bench prints, and ``make test`` runs the budget on the sign-off's report.
     - Budget tests: Table 5.1's figures give 18.73 %, the printed 18.72 % within their rounding, and
       every missing figure fails the script. Lane bench (``signoff sim signoff/gilda.toml lane``,
       commit 8afd50c, schematic): 18.0, 19.1 and 16.7 % at tt, ss and ff at 2.75 V (38.9, 44.2 and
       33.3 % junction-only), idle clock supply 0.108, 0.097 and 0.127 mA, whole lane in idle
       0.169, 0.158 and 0.206 mA.
   * - R27
     - The routed logic missed hold by 108.9 ps at slow on the reset pins of wclk flops released by
       ckw_rst_n. ckw_phase, whose bit 1 is wclk, is cleared by the same ckw_rst_n, so wclk first
       rises two ckw cycles after the release, while STA checked removal against a wclk edge at the
       release. A wclk synchroniser cleared from ckw_rst_n would keep that check on its own clear pins.
     - serious
     - The wclk domain takes its reset from a synchroniser of its own on wclk, cleared from por_n,
       which is already a false path, so only wclk-to-wclk recovery and removal remain and no
       exception is added.
     - Logic bench test reset_release: an assertion on every wclk rise that it comes at least two ckw
       cycles after ckw_rst_n's release, and the wclk domain released on the second wclk rise (20
       tests, 0 failures, commit 31fcc90). Reset test: 0 unknown outputs. Flow bench
       (``signoff sim signoff/gilda.toml flow``, commit 05b819a, routed layout): hold 42.6 ps at slow
       and 16.4 ps at fast with removal at 71.0 and 30.7 ps and recovery at 242.1 and 385.0 ps timed,
       rows flow_setup, flow_hold, flow_drc and flow_electrical met. The planted fault
       ``tests/faults/wclk_reset_from_ckw.patch`` misses removal by 118.8 ps and fails flow_hold.
   * - R28
     - The flow constrained d[7:0] to be stable from 30 ps before to 20 ps after each rise of ck2,
       from lm21's set-up of 16 to 26 ps in the plan, which no bench measured, and the window's ends
       ran on the lane at tt only.
     - major
     - Bench lm21 bisects d against ck2 at the cell's pins for both latches and both data edges, with
       q read where mux41's retimers take it, and rows lm21_setup_window and lm21_hold_window hold
       the measured figures 5 ps inside the window. The measured set-up is at most 16.3 ps (ss) and
       the hold at most -4.2 ps (ff), so the window stays at 30 and 20 ps.
     - ``signoff sim signoff/gilda.toml lm21`` at tt, ss and ff (schematic, commit 390d291): set-up
       11.0, 16.3 and 8.2 ps, hold -6.4, -9.7 and -4.2 ps. The lane with d at the window's late end
       at ss and its early end at ff (``make window``, commit 390d291): 0 errors in 381 bits each, eye
       3.82 and 4.76 mA. The routed logic meets the window at slow and fast (flow bench, commit
       05b819a).
   * - R29
     - doc/datasheet.md showed the flow rows as the first flow run's "setup -183 ps, hold +12.9 ps at
       fast", because its generator took the open list from the report of an older commit, and
       doc/results.md named the CI run of f20ecf5 while the README's table came from 382ce28, with
       an 11.5 % model error and a 70-minute zcal time-out where the run gave 12.0 % and the
       configuration said 80.
     - major
     - The datasheet generator takes the rows and the open list from the checkout, is told the
       report's commit, checks the run's inputs against that commit's files, and names the report's
       commit beside HEAD's with the inputs that differ. The datasheet includes the other documents'
       sections, so each number lives in one place. The README, doc/results.md, doc/flow.md,
       doc/budget.md and the datasheet take their figures from one run, the clean-clone CI of
       3f3f9b7.
     - ``tests/test_datasheet.py`` (23 tests): a report of an earlier commit in a stand-in project,
       with the difference stated, and the same-commit, wrong-commit, missing-figure and garbled
       cases. doc/datasheet.md generated by ``make datasheet`` from the report of the clean-clone CI
       of 3f3f9b7.
   * - R30
     - From the zcal bench's own sweep files of the clean-clone CI of 382ce28, the found codes are the
       best in the lane's own steady states alone in 10 of 30 samples at tt, 0 of 31 at ss and 3 of 30
       at ff, and in the all-units figure alone in 1, 4 and 12. The README's 28 / 2 / 12 samples on
       the codes with the smallest error took the worst of both figures, which it did not say.
     - major
     - The bench prints the three counts under their own names (best_lane_states_samples,
       best_all_units_samples, best_worst_of_both_samples), with the codes above and below each best,
       and the README and the calibration notes say which count each figure is. The balance point
       stays an open aim (``zout_lane_states``) while row zout is met.
     - ``tests/test_zcal.py`` counts four typed samples (1, 2 and 3 on the three counts), and
       ``bench/zcal.py --recount`` recounts a run's samples.csv. ``python3 bench/zcal.py --corner tt
       --samples 2`` (schematic) printed 2, 0 and 2 and the recount gave the same. Clean-clone CI of
       3f3f9b7 (schematic): best_lane_states_samples 10, 0 and 3, best_all_units_samples 1, 4 and
       12, best_worst_of_both_samples 28, 2 and 12 at tt, ss and ff, the recount's figures.

