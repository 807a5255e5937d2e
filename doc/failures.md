# Design failures

Each entry is a failure met while building the lane, with its cause and the fix that went in.

## Lane and bench

**The lane's DC operating point did not converge.** With every block on transistors, gmin stepping and source stepping both failed at tt, with or without the optics, and with `rshunt=1e10`. The TSPC flops and latches leave dynamic nodes floating in one clock state, and the loop of a bistable latch has no unique DC solution. The lane now starts from zero with `uic`: the supply ramps up over 0.4 ns, the bias inductors and the optical states start at the 5 mA bias point, and the coupling capacitors start at their mean charge through `.ic`. The power-on reset and the 127 settling bits bring the lane to its running state before any bit is compared.

**The lane stopped at ff with a time step too small.** At FF, 0.735 V and -5 C, with a 2 ps largest step, ngspice gave up within the first 0.7 to 2.6 ns. The first runs blamed a supply bondwire node, but that name is only the first unconverged node in ngspice's order: with the supply instance moved to the end of the deck, the same failure names a node inside a bench clock buffer. Every failure comes 25 to 35 ps after an edge of the bench's clock sources, while ckbuf and its loads switch. The first 2 ps step fails, and each of the 14 retries down to 2.5e-24 s runs its full iteration limit without converging. Each of these only moved the failure by a few clock edges: a capacitor at the bondwire node, 100 pF from vss_die to ground, a slower, raised-cosine or precharged supply start, no kit cells on the clocks or data, the optics replaced by a resistor, every cal leg on or off, the decap all direct, one block at a time on ideal rails, itl4, reltol 1e-4, xmu, gear, trtol, rshunt, cshunt, KLU, and abstol 1e-10 with vntol 1e-5 (with and without chgtol) or gmin 1e-15. The device behind it has not been found. Every largest step of 1.5 ps or less runs through. The lane runs with 1.5 ps at ff, which gives the figures of a 1 ps run (ff, first predriver: 0/381, 4.311 against 4.310 mA, 27.2 mV both) for 29 % less CPU time (1519 against 2153 s). The fits use 1.5 ps at ff for the same reason.

**A gate capacitor in div2 made the matrix singular.** div2 balanced the load on k180 with transistors whose drain, source and bulk were all on one rail. The model's inner drain and source nodes then had no path, ngspice warned of a singular matrix at them, and the lane's run stopped. The load is now a dummy inverter of the same fins, driving its own wire load.

**The behavioural divider did not divide.** The first behavioural flop was two track-and-hold latches on complementary clocks, both transparent above half the supply. Around each edge both latches were open for a few picoseconds, so the toggle flop raced and its master held 0.3 to 0.4 V instead of a logic level. Each latch now opens only above 80 % of the supply, so the two never overlap.

**The behavioural latches made the operating point singular.** A latch's store node had no DC path while its clock was low. A 1 Gohm leak to vss gives it one without affecting a 2 fF store over a lane run.

**Kit standard cells do not run from the PDK's netlist as they are.** The file names the FinFETs M and gives them W, while ngspice's OSDI models need names starting with N. Under signoff the kit cells come renamed through `$SIGNOFF_NETLIST`; the behavioural lane writes its own copy with `bench/kitcells.py`.

**The bias was lost at the start of a run.** With a plain inductor from the cathode to ground and an `.ic` on the cathode, the operating point started with no current in that inductor, so the junction saw 0.94 mA instead of 2.59 mA in a test. The junction resistor now returns through a 0 V source, and the bias inductors start at 5 mA.

**The optical model's first Newton step failed.** From zero, the log-photon state took a step to about -3400 and the operating point failed. The model carries a `.nodeset` near the 5 mA bias, and an initial condition at the same point for `uic` runs.

**The die's common mode rang at half the step rate.** With the pads' capacitance on vss_die, nothing but the two bondwires tied the die's common mode to the board, and trapezoidal integration rang that node pair at 333 GHz, one period every two 1.5 ps steps. On the tt lane with the gate-built dummy the die's common mode grew to 39 mV peak to peak over the first PRBS7 period while the differential supply was unchanged. A 1 kohm resistor across each bondwire, which adds 0.01 ohm of series loss at the supply loop's 540 MHz, took it to 0.38 mV with the same 17.6 mV of differential ripple (300 ohm gave 0.21 mV). The bench supply carries the 1 kohm.

**One point of the decap sweep stopped at ff.** With 30 pF direct and 20 pF behind 7 ohm, the ff lane of the sweep (`make sweep SWEEP=decap` on commit a087d19, one PRBS7 period) stopped at 8.0 ns with a time step too small, naming the bondwire node, while the nine other splits ran through. It is the same failure as the ff lane's earlier ones, whose device has not been found. The point is kept in the sweep's table as stopped. The split chosen, 40 pF and 10 pF behind 14 ohm, ran through in the sweep and in CI.

**A preload that stepped off with the group enables still rang.** The bondwires start at the traffic current from the fits, so before wake a bench sink on the die draws what the lane does not. When the sink stepped off at the enables, the die overshot by 26 mV and the 64-bit window from 4.1 to 8.1 ns at tt held 23.0 mV (36.5 mV with no sink), because the sides take about 400 ps after the enables to reach their 6 mA. The sink now holds for 500 ps after the enables and fades to zero over 1.5 ns, and every 64-bit window from 2.1 ns on is 15.3 to 17.6 mV at tt (first PRBS7 period, the fits of model/params_tt.txt, the predriver with the 800 fF dummy).

**The first balancing dummy built of gates stopped the ff lane.** The first version copied one side's switching path for each polarity of tog: level tapers, delayed taper, enable stages, last stages and 53 units of data gates, inside predrv. The charge fit stopped with a time step too small at tt under trapezoidal integration at 2 ps (gear at 1.5 ps runs through, and the charge fit now uses it at every corner), and the levels fit at ff lost an operating point whose transient fallback ran for minutes. Moved into a subcircuit of its own beside the predriver, the fits ran through, but the ff lane stopped within its first 0.5 ns with a time step too small at every point of the decap sweep, also with the dummy at size 0, while the same bench with the earlier cells ran through. The dummy is now two tapers into unit data gates with code-gated emphasis segments (Predriver, below), and the ff lane runs through.


**The steady ripple at ff stays above the 20 mV aimed at.** With the dummy at 0.9 of its full size, the least that holds the 25 mV stretch row at every corner in the dummy sweep, the ff lane's ripple was 20.95 mV in the sweep (one PRBS7 period) and 21.8 and 21.9 mV in the CI runs of ba20f4e and 689ad75, steady over the compared bits. The dummy still under-balances the data at that size: at 0.95 (`bench/lane.py --params` on commit 4c5ae9d, the sweep's parameter files and codes) the ff ripple is 18.61 mV but the tt energy 0.602 pJ/b, over the 0.6 pJ/b aimed at, against 0.594 pJ/b at 0.9. No swept size meets both aims; the decap's split and damping were swept first, and all 50 pF direct, which gave the least ripple, leaves the bondwire loop undamped. The lane keeps 0.9 and the ripple stays under the 25 mV stretch row.
## Clocks and serialiser

**The first mux41 was slow and pattern dependent.** Its branches were three-high clocked inverters. The internal node took 35 ps edges, stale charge in idle branch stacks moved an edge by 5 ps, and ser had 18 ps edges, 3.2 ps of duty-cycle distortion and 4.7 ps of skew to serb. The window decoders are now shared, so each branch is two high with its data device next to the output node, and ser and serb have two output inverters and a cross-coupled pair.

**Newton stalled on the kit's extracted cells.** In the serialiser bench the kit's BUFx4 and INVx2 netlists, with their extracted parasitics, took about 13 iterations a time point. That bench sets `vntol=1e-5 abstol=1e-10`, which brings it to about 3. The lane deck does not need it: there the same options gave no speed-up at tt.

**The cross-coupled pair fought in idle.** With en low both outputs were parked high and the pair drew static current at about 0.65 V. Its pull-downs now go through a foot switched by en.

**The clock source's duty error became data duty-cycle distortion.** The kit BUFx4 sources have 2.4 ps (tt) to 5.5 ps (ss) of duty error, which gave 2.7 ps of DCD on ser. ckbuf's stages were re-ratioed, leaving about 3 ps at ss.

**ser and serb were still 2.2 ps apart at ss.** At ss the phases at ckbuf's outputs fall 3.1 ps late (k0 is high for 128.0 ps of its 250 ps), against 0.1 ps at tt and 1.1 ps early at ff. In mux41 a rising x starts when a rising phase opens the pmos window, and a falling x when the falling complement opens the nmos window. At ss the outputs' falling edges therefore came about 1.5 ps after their rising ones, and each ser rise met a late serb fall. A copy of the bench's deck that also records ser and serb from 40 to 60 ns shows a second part, which depends on the bits around the edge. Over all 159 edge pairs there the skew spans -3.6 to 5.2 ps at ss, -1.8 to 2.0 ps at tt and -1.9 to 1.8 ps at ff, and the eight largest at ss (3.3 to 5.2 ps) start pulses of one or two bits. We tried three changes.

| change | ser_skew_ps at ss, tt, ff | worst of every pair at ss, tt, ff (ps) | ser rise and fall at ss (ps) | power at tt (uW) |
|---|---|---|---|---|
| none | 2.18, 0.97, 1.30 | 5.2, 2.0, 1.9 | 14.3, 12.3 | ckbuf 39.6, mux41 81.2 |
| mux41's output pair at 5 and 6 fins, from 3 and 4 | 1.97, 0.76, 1.10 | 4.7, 1.7, 1.5 | 14.9, 12.8 | mux41 83.7 |
| pairs of 3 and 4 fins across k0 and k180 and across k90 and k270 at ckbuf's outputs | 1.06, 1.20, 1.07 | 4.0, 2.1, 1.5 | 13.9, 12.7 | ckbuf 47.4 |
| both | 0.98, 0.97, 0.82 | 3.6, 1.7, 1.2 | 14.4, 13.1 | ckbuf 47.4, mux41 83.7 |

The first and last rows come from `signoff sim signoff/blocks.toml serializer` (schematic) at each corner, and the other two from the same deck in a run folder, which gave the signoff figures to the last digit wherever both were run. The stronger output pair takes only about a tenth off each skew and leaves 0.03 ps to the aim at ss. The phase pairs pull a rising phase and its falling complement together, and those are the two edges that start a rising and a falling x, so they take the duty error out where it enters the mux. They bring the phases' fall errors at ss from 2.8 to 3.2 ps down to 1.6 to 1.9 ps, under ckbuf's 2 ps, and slow the phases' rising edges from 12.3 to 13.8 ps at ss. Both changes together give the least skew at every corner. The part that follows the bits stays (3.6 ps at ss over every pair with both), and the bench's four pairs do not see it. The lane, the fits and the lm84 hand-offs were not rerun with either change.

## Predriver

**A three-stage taper was too slow.** From 1 fF into the 80 fF main load it gave 19 ps edges, and the undersized NAND stacks kept the side-P pulses off the rails. Every path is now one gate and three inverters from the complementary inputs.

**Regular-threshold tapers lost the short pulses.** With rvt devices a 16 ps pulse reached only 30 to 60 % of the swing at the unit gates at tt. The tapers use lvt devices. A 16 ps pulse still does not survive at ss, so the lane's td codes keep the pulse at about 25 ps there.

**One-unit groups drifted against the main path.** A taper sized for one unit is mostly wire load and drifted 2.2 to 2.8 ps across corners. The one-unit groups use the two-unit taper and one unit of dummy gate load.

**Dummy gates with shorted channels broke the operating point.** As in div2, gate loads with drain, source and bulk on one node made the matrix singular at ff. The dummy is a pair of inverter-wired loads and a capacitor.

**The predriver bench started its big stages in crowbar.** Its stimulus bits started at mid-supply and the run stopped with a time step too small. They start at 0 V now. The same bench also had a digital node named like the analog tog net, which held tog stuck, and compared strings in ngspice control code, which does not work, so edge directions were wrong. Both were rewritten.

**The dummy was missing from the sign-off netlist.** As a second top-level subcircuit in `cells/predrv.sp`, the dummy ran in every run outside signoff, but signoff builds each cell's netlist from the cell's own subcircuit and what it instantiates, so the lane under signoff had no dummy, and in a clean-clone CI run of ecc803b the lane bench stopped in its fits at tt, and that run was ended. The dummy is now a library cell of its own (`cells/balance.sp`, listed in `signoff/gilda.toml`), with its gates under its own names. A cell named dummy failed at once: ngspice keeps subcircuit and parameter names in one table, so the lane's dummy size parameter was undefined beside it.

**A copy of the emphasis path over-balanced the dummy.** In the first gate-built dummy a full-size copy of the emphasis path, switched as levels, drew 270 fC a toggle at tt with rise 15 and fall 15, where the data's pulses draw 129 fC, so the dummy over-balanced by 114 fC. While a pulse lasts its units stop fighting the main group, and the static current saved takes back about half of the pulse's charge. Halving the emphasis copy and adding 21 units to its main gates balanced it. That dummy was replaced for the reason under Lane and bench.

**A dummy of size 0 could not be drawn with no devices.** nfin=0 is refused by the models, m on a subcircuit instance is ignored for these devices, m=0 on the devices leaves the matrix singular at the device's internal node, and m of 1e-3 or 0.05 stopped with a time step too small. Every device of the dummy keeps at least one fin, so a dummy of size 0 still draws about 4 fC a toggle, and on_dummy low is the dummy switched off.

**One large gate load stopped a predriver run.** A single load of 53 units' data gates gave a time step too small in a predriver deck behind the 2 nH / 50 pF supply at tt. Loads of under eight units each run through, and the dummy's main load is twelve equal parts.

**The ideal-capacitor dummy could not follow the corners.** Its 800 fF times cscale drew 592, 523 and 545 fC a toggle at tt, ss and ff on the charge deck (rise 15, fall 15, td near 27 ps), so the charge that follows the data was -23, +72 and +61 fC, and it cost 0.21 pJ/b at tt. The dummy is now two tapers into the data gates of units, 94 units of main load and 1.3 units of load for each code unit behind nand gates on the code bits, sized from two charge runs at tt (64 and 128 units). On the same deck the charge that follows the data is -3.7 and -1.8 fC at tt (codes 0/0 and 15/15) and 5.6 fC at 11/15, 38.6 and 20.4 fC at ss, and -18.7 and 31.4 fC at ff, and it draws 449 fC a toggle at tt with rise 15 and fall 15 and 321 fC with both codes at 0.

## Measurement code

**A test tolerance hid a factor of two.** `pytest.approx` has a default absolute tolerance of 1e-12, larger than a per-bit energy in joules, so a planted factor-of-2 error in the energy code passed. The energy tests pass `abs=0`.

## Delay line and edge

**Floating switched capacitors broke the DC operating point.** With several load capacitors switched off, their nets floated and the operating point gave NaN. Each bit net has a 10 Mohm bleed to ground.

**Nmos-only load switches made rising and falling edges unequal.** An nmos passes a rising node only up to about vdd less its threshold, so the two edge directions saw different loads and rp and rpb differed by up to 19 ps. The switches are transmission gates.

**A switch between the capacitor and ground added delay.** With the switch on the ground side the floating plate clamped when off and added about 10 ps to the shortest pulse. The switch sits on the signal side.

**Wire load broke the binary weights.** The 0.15 fF on each bit net made the code 15 to 16 step go backwards at tt. Each drawn capacitor is its binary weight less the wire load, with units large enough that a doubled wire load stays monotonic.

**The shortest pulse was too long.** With a three-inverter chain the code-0 pulse was 21.5 ps at tt, against at most 16 ps. edge now takes ser and serb through one inverter before its gates, which removes one stage of the line's fixed delay. Two inverters there removed the code-0 pulse entirely.

**Main and pulse edges were skewed.** Gate sizing gave up to 4.4 ps of skew and unequal rp and rpb widths. The pulse-ending input of each NAND and NOR is sized on its own.

## Delay line of unit loads

The line was rebuilt so that each bit is 2^k unit loads, each with its own switch, capacitor and wire. Unless a run is named, the attempts below ran on a copy of the dline bench in which each driver side is replaced by the data gates of its units (one nmos and one pmos gate a group with the units' data fins), with ngspice on the corner's models outside signoff. On the earlier line that copy gave the bench's figures within 0.05 ps. Some attempts ran codes 0, 1, 2, 4, 8, 15, 16 and 31 only.

**Unit loads with ideal capacitors kept the old range.** With units of a one-fin rvt transmission gate, an ideal capacitor of the old unit less one wire (0.21 and 0.475 fF), their own wire and a bleed, the line gave 15.3 to 100.1 ps at ss and 8.3 to 40.5 ps at ff. The weights were even, but both ends kept under 1 ps of margin.

**A larger second or third stage did not shorten code 0 enough.** The second stage at 16 and 25 fins, with the n2 units grown to match, lengthened code 0 at ss to 16.2 ps, because its gate loads n1. The third stage at 4 and 6 fins gave 14.6 ps, but the side difference at ss rose to 3.6 ps. A first stage of 9 and 13 fins (from 6 and 9) took 2.3 ps off code 0 at ss and was kept.

**With ideal capacitors the range spread too far between corners.** The switched capacitors follow cscale (1.2 at ss, 0.8 at ff) on top of the devices' own spread, so the line's range at ss was 2.7 times that at ff. With the larger first stage, 42 ps at ff would have needed steps of about 4.3 ps at ss, scaled from its figures. lvt devices in the chain kept the ratio at 2.5 and left runts at code 0 (2.1 ps at ss).

**One-fin rvt switches hid part of the small codes' loads.** At ss the step to code 1 was 1.4 to 1.8 ps against 2.7 to 3.0 ps from code 8 up, since a unit's switch and capacitor are slow against the line's fast edges at low codes. Two rvt fins a unit added 3.7 ps to code 0 at ss. One slvt fin a side brought the first step to 2.0 ps against 3.2 ps at the top, with code 0 unchanged.

**Loads on one inner node alone did not straighten the steps.** With rvt switches and every load on n2, the steps at ss ran from 1.1 ps at code 1 to 3.1 ps, and the 15 to 16 step went backwards on one pulse. With slvt switches they still ran from 1.6 to 3.4 ps on n2 alone and from 1.8 to 3.7 ps on n1 alone.

**slvt switches with ideal capacitors met the range at 0.15 fF only.** Units of 0.41 fF on n1 and 0.50 fF on n2 plus their wire gave 12.97 to 110.4 ps at ss (largest step 3.54 ps), 8.72 to 67.95 ps at tt and 6.86 to 42.5 ps at ff, every code. With cw at 0.30 fF every unit grows by about a quarter, and the ss steps reached 4.0 to 4.3 ps.

**A line scaled up by 1.5 spread the sides apart.** Every stage and unit 1.5 times larger, to dilute the wire, gave code 0 at ss from 6.6 ps (P rise) to 12.1 ps (N rise), and ff reached only 39.8 ps.

The units' capacitors are now the gates of an nmos and a pmos, which track the chain's devices rather than cscale, and the range at ss is 1.8 times that at ff (the design description has the figures).

**The dline bench stopped at tt with a time step too small.** With gate capacitors behind slvt switches and a 2 ps largest step, the tt run stopped 14.7 ns in at the kit inverter that drives ser (`signoff sim signoff/gilda.toml dline --corner tt,ss,ff`, schematic), while ss and ff ran through. At 1.5 ps it ran through in 183 s, so tt and ss now run at 1.5 ps.

**slvt and lvt switches lost the fits' operating point.** With that line (tt 8.74 to 57.80 ps, ss 12.99 to 80.89 ps, ff 6.93 to 44.09 ps, steps up to 2.50 ps, on the dline bench) the charge run of `make params` failed: source stepping failed and the transient operating point stopped with a time step too small. Copies of that run's deck with ideal capacitors behind the slvt switches, and with gate capacitors behind lvt switches, failed the same way, and gate capacitors behind rvt switches converged. The switches are rvt, and the gate capacitors grew to 4 and 6 fins a unit to keep 44 ps at ff.

**The one-fin code complements left the 15 to 16 step high.** With rvt switches the 15 to 16 step at ss was 2.50 to 3.05 ps against 2.3 to 2.4 ps around it (3.91 ps at 0.30 fF of wire), and it was the largest step at tt and ff as well (2.28 and 1.85 ps). The complements drive 4 x 2^k fins of pmos gate from one fin each. Sized 1, 1, 2, 4 and 8 fins, the step came to 2.31 to 2.44 ps on the bench copy.

## Driver

**The operating point failed at ff.** The middle node of a disabled cal leg sits between two off devices and floats. The impedance bench uses `rshunt=1e10`, which moves the impedance by less than 0.001 ohm.

**Two separate operating points gave a false impedance slope.** Taking the slope from two `op` runs gave up to 0.4 ohm of error (0.66 LSB of false DNL). The bench takes the slope from one `.dc` sweep.

**The idle keeper parked the pad off centre.** With 1-fin devices and 5.6k/7.9k resistors the idle pad sat at 0.327 V at tt. The keeper is a 4-fin pmos and a 3-fin nmos with 10k each, within 2.1 mV of VDD/2 at every corner.

**The supply split first tried for the decap was worse.** A large damped part near 6 ohm let each UI's own charge dip dominate. The default split is 30 pF direct and 20 pF behind 14 ohm, to be swept at ff on the lane.

## Model benches

**Time stamps of the model waveform repeated.** Inside a task, Verilator 5.046 drops the fraction of `$realtime` when it is part of an expression among the arguments of `$fdisplay` (`$realtime * 1.0e-12`), so rows 0.5 ps apart were written with the same time and meas.wave refused the file. model_train copies `$realtime` into a variable before it prints.

**The NaN check on opt_ma never fired.** In Verilator 5.046 `x != x` is false and `x == x` is true when x is a NaN. In the probe's own test a NaN waveform therefore went on into the eye search and stopped there as a record of only ones. The probe now tests that opt_ma lies within 1e30 either side, and its known-answer bench (`tests/test_model_bench.py`, case nan) checks that a NaN stops the run.

**The probe's known-answer bench kept stale values.** Its synthetic waveform declared variables with initialisers inside the loop of an initial block, where they are static and were set only once, so 11 of its 13 checks failed on a wrong waveform. The variables are declared at the top of the block and assigned in the loop.

**The first training stopped while it was still gaining.** With two fixed fine passes after the coarse pass, the run at tt on hand-written development parameters of the model ended at rise 9, fall 14, td 21 and 4.52 mA after 48 evaluations, and its last pass had still raised the eye from 4.49 to 4.52 mA. The fine passes now repeat until a pass gains nothing, at most four.

## Model

**The first run stopped at its first step.** It ended at t = 0.5 ps on "side 0 source 0 V behind 0 ohm". Each analog block reads the others' outputs of the step before, so the channel saw the driver's outputs before the driver had written any. The channel and the supply now wait one step, then start from the driver's first outputs (coupling capacitors at the mean charge, supply at the DC point of the first current).

**The step was 0.6 ps, not 0.5 ps.** The step signal toggled every 0.25 ps, below the 100 fs time precision, and Verilator rounded the delay to 0.3 ps. The blocks now advance on both edges of a signal that toggles every 0.5 ps.

**Products with $realtime were rounded.** In Verilator 5.046 `$realtime * 1e-12` came out rounded to whole picoseconds and `$realtime * 2.0` gave 0, so the waveform rows had repeated time stamps and meas/eye.py rejected them. The time is now copied into a real before any product. Sums and differences with $realtime were checked and are exact.

**The eye was closed by a spurious first edge.** With each edge recorded as a step of +1 or -1, the main drive sat at its upper clamp and the eye had 183 errors in 381 bits. Verilator starts every variable at 0, so the initial `ser = 1` was itself an edge and the ramp base became 2. Each edge now records the change from the last recorded level, so an event without a change adds nothing.

**A comment stopped the build.** A comment that starts with the word Verilator is read by Verilator as a pragma (BADVLTPRAGMA). The comment was reworded.

**A third of the CPU time went to the scheduler.** With the blocks on the rising edge of a step signal high for 0.2 ps and low for 0.3 ps, 1000 bits took 0.33 s of CPU. On both edges of a signal toggling every 0.5 ps they took 0.21 s with the same eye. The two testbenches that drive the channel and the supply alone still made two edges a step, so those blocks ran at twice the rate and `model/far_end_check.py` showed a 3.4 mA error against ngspice until the testbenches were changed to match.

**NaN checks never fired.** The model's NaN checks were written as `x != x`, which Verilator 5.046 folds to false (the model benches met the same fault in their probe). For a NaN made as 0/0, `x != x` printed 0 and `!(x > -1e30 && x < 1e30)` printed 1. Every check is now a range test, and a parameter file that holds nan or inf stops the model at load.

**The clock phases could start from unset settings.** The four phases read the seed, the jitter and the stop time that another initial block of the same module set, and the order of initial blocks is not defined, so a phase could have started with no jitter and a stop time of 0. This was found on reading, not in a run. Each phase now reads its own settings.

**The supply ripple of the model does not agree with the schematic.** With the fitted parameters the model gives 55.9, 34.5 and 63.9 mV peak to peak at tt, ss and ff (`python3 model/unit_eye.py` at the lane's codes before training: rise 15, fall 15, td 9, 4 and 16, pcal and ncal 25/25, 40/38 and 14/15), against 16.5, 10.2 and 26.8 mV on the schematic of commit 3281ba5. The tt fit has 0.455 pC per UI with a transition and 0.180 pC without, and with the two set equal the model gives 13.2 mV. The difference is the charge that the fit finds following the data in the rebuilt predriver, and it stays open until the transistor lane at the new circuits shows its ripple.

**The model's wake ring is several times the plan's.** The model bench's idle-return runs gave 86 to 88 mV peak to peak on the model's die supply from txidle falling to the first host word at tt with the 30 and 20 pF decap (112 mV with 40 and 10 pF in the CI run of ba20f4e), against about 15 mV planned for a staged wake. The model draws the whole fitted charge per UI from the first serialiser edge after en, with every group's share, while on transistors a disabled group's unit gates do not move, and the worst 2 ns of the ring lies where the main, rise and fall groups come on. The charge per UI would have to be fitted for each enable state, as the static current is. The figure is printed (wake_ripple_mv) and the fix is an open item.

**The model's traffic ripple is about twice the transistors'.** The model bench's traffic ripple at tt was 40.1 mV over the host's PRBS31 words with the 30 and 20 pF decap (30.7 mV on PRBS7 with the trained codes, noise off), and 51.1 mV with 40 and 10 pF in the CI run of ba20f4e, against 17.2 mV on the transistor lane of the same run. In model runs on modified copies of the model (kept in no file), the ripple was 13.5 mV with the driver's load current left out, 19.1 mV with each UI's charge drawn as a steady current, and 27.1 and 21.7 mV with the charge pulse two and four times wider. The model draws each UI's charge as one triangle of 15 ps, about 68 mA at its peak, on the 30 pF direct decap, while in the lane the charge spreads over the pulse's two ends and the clock and serialiser stages. The open item model_supply carries it.

## Logic

**The PRBS31 check aligned a few bits early.** The logic bench looked for the start of PRBS31 on d as the first run of 31 ones. The last PRBS7 word before the switch can end in ones, so the run began a few bits before the seed and 1047 of 2333 compared bits came out wrong with a correct generator. The bench now takes the last 31 ones of the run, where the seed ends.

**The PRBS31 test ran short of bits at the slowest pclk.** With pclk at 25 MHz the APB write that selects PRBS31 finished late in a fixed recording window, and only 1512 bits were left against the 2000 that the test asks for. The recording now starts with the write and lasts 600 ckw cycles.

**The calibration cannot return the nearest code within one input order.** A comparator decision gives only a sign, the trim step (3.5 mV) is about one code at balance, and a replica puts one code on both of its units, so no half-code reference exists. Each order's SAR therefore ends on the last code before its threshold, and the rounded mean of the two orders lands within one code of balance. It is the nearest code only when the offset left after the trim is about half a code. In `signoff sim signoff/gilda.toml logic` (model, typical parameters, comparator offset of 2.9 trim steps) the pcal orders read 24 and 26 and the mean 25 was the nearest code. A half-code step would need one replica unit at the next code, which the replica ports do not carry. The replica's second unit now has its own code (cal_pcode_up, cal_ncode_up), and each order ends with a decision at c + 1/2 that returns its nearest code.

**Rounding each input order first put the found code up to a code from balance.** The offset left after the trim (up to one trim step, about one code at tt) moves order 0's threshold down and order 1's up. When each order was rounded to its nearest code before the mean, that fraction was lost. In the logic bench's cal_between_mid_offset case (`signoff sim signoff/gilda.toml logic`, model, typical parameters, pcal balance 25.30, 0.45 of a trim step left) the pcal orders read 25 and 26 and the found code was 26. Each order now keeps its result in half codes, h = 2c + d with d the half-code decision, and the final code is (h0 + h1 + 3) >> 2. The 3 takes out the floor's bias of half a half code in each order and rounds. The same case now finds 25 from half codes 49 and 51. A Python sweep (computed, not simulated) over balances and residual offsets spread evenly over one code each gives these figures, on a linear code scale and, in parentheses, on the tt pcal conductance tables:

| rule | misses of the nearest code | worst distance from balance |
|---|---|---|
| rounded mean of the order codes | 25.0 % (25.3 %) | 1.00 code (1.00) |
| (h0 + h1 + 3) >> 2 | 12.5 % (12.8 %) | 0.75 code (0.753) |

On the tables a trim step moves the two thresholds by slightly different fractions of a code, which takes one point of the 200 by 200 grid 0.003 code past 0.75. In every remaining miss the balance lies a quarter to a half code above a code and the found code is one high, and most of them have a residual offset near a quarter or three quarters of a code. The bench keeps one as cal_between_not_nearest (balance 25.40, 0.25 of a trim step left, half codes 50 and 51, found 26).

**The first half-code check of replica B passed a model that ignored its second unit.** tb/model_unit_checks.sv first swept replica B's pull-down pairs with both pull-ups at fit_pcal. There the pull-down's balance (24.99 at tt) lies in the lower half of its code, so a pair and its lower code decide alike, and a copy of the model that used twice the lower code's conductance passed. The sweep now puts the pull-ups a code apart too and takes both whole codes and pairs, and copies of the model that ignore cal_pcode_up or cal_ncode_up in replica B fail it.

## Fits

**Every operating point of the driver took gmin stepping.** A DC operating point of the predriver with both sides failed the direct Newton start and went through dynamic gmin stepping, about 1400 iterations and 8 to 13 s at tt. With `noopiter gminsteps=0` source stepping alone finds it in about 75 iterations (0.7 s), and the fits use that.

**Stepping codes by DC continuation was slower still.** A DC sweep that stepped a case index through the states and codes, with the code bits as behavioural sources, fell back to stepping at nearly every point and took 331 s for 128 cases at tt before a point failed. Sweeping two emphasis bits as nested DC sources also restarted at every point. The levels fit takes one operating point for each code and state.

**Fixed and dynamic source steps each failed somewhere at ff.** With dynamic steps, 3 of the levels fit's 137 operating points at ff failed, and the transient operating point behind each failed too after about 300 s, so the run passed its time-out. Twenty fixed steps ran through those points, but made every operating point of the unit fit fail at ff. The levels deck uses 20 fixed steps and the other decks dynamic ones. At ff three points of the main wake stage still fall back to the transient operating point, which then succeeds.

**The serialiser fit had no operating point.** The mux's dynamic flops and the kit buffers stopped the transient operating point with a time step too small. The supplies ramp from zero and the run starts with uic, as in the lane.

**A variable name ran into the text in ngspice.** In an echo, `$code_$state` reads as a variable `code_`, which is empty, and ngspice reports nothing. The decks write `{$code}`.

**Stepping td inside one run shortened pulses after a large switch moved.** With 20 ps between a code change and the next edge, code 16 gave 23.6 ps at tt against 36.75 ps from a run of its own, and with 80 ps it was still 0.45 ps short. The line's code complements come from one-fin inverters driving up to 64 switch fins. The codes now run in Gray order with a wait of 40 ps plus 12 ps for each unit of the moved switch's weight, and all 32 codes are within 0.09 ps of separate runs at tt. At ss the last fall pulse then ran past the end of the run, which now has 100 ps more.

**A 2 ps step failed at ff.** The timing fit at ff stopped with "timestep too small" at ser about 50 ps after a ser edge. Gear integration, vntol 1e-5 with abstol 1e-10, itl4 50, the default sparse solver in place of KLU and a plain two-device inverter as the source all failed the same way. A 1 ps step runs through, so the transient fits use 1 ps at ff, as the lane bench does.

**The balancing dummy falls short at ff.** The charge fit (predriver, dummy and both sides, pads open, rise 15, fall 15, td nearest 27 ps) gives 575 fC above the static current for a UI with a data transition and 348 fC for one where only tog moves at ff, so 227 fC follows the data against the ripple budget's 0.15 pC per transition. At tt the same figures are 472 and 385 fC (87 fC) and at ss 440 and 356 fC (84 fC).

**The fits take more than a few CPU minutes.** The final runs took 466 CPU s at tt (unit 14, serialiser 15, levels 187, timing 224, charge 26), 481 s at ss and 713 s at ff (timing 403 s at the 1 ps step), two runs at a time on the shared machine. Each Newton iteration of the predriver with both sides costs 7 to 13 ms of device evaluation, the levels fit needs 137 operating points of about 75 iterations, and the timing fit 9.7 ns of transient. One Gray-ordered timing run replaced 32 runs of 0.5 ns, which took 334 s at tt.

**The short-run fit stopped with a time step too small at tt.** Its first run at the 2 ps step of the tt timing fit stopped at 3.41 ns at the ser inverter, the same failure as the lane's. It now runs at 1.5 ps at every corner.

**The short-run schedule gave code 0 no long runs.** The first schedule spaced the long runs by the timing fit's spacing, which is 60 ps at code 0, under the 1.5 UI that marks a run as short, so every pulse of that code counted as short. Its unit test caught it before a run, and the long runs are now at least 2 UI.

**At ss a pulse after a one-UI run can vanish.** At td codes 24 and above the gates of the smallest fall group never reached mid-supply after a one-UI high, and the measurement stopped. A missing crossing pair now counts as a width of 0, and the line's delay is taken from the width plus the part of the long pulse that outlasts the UI.

**t_d is not the sum of its one-hot steps.** Taking each code's width as code 0 plus the one-hot increments of its bits missed code 31 by 5.7 ps at tt, 12.6 ps at ss and 2.1 ps at ff, because the switched loads sit on both inner nodes and the delay grows faster than the binary sum. The timing fit measures codes 0, 1, 2, 4, 8, 15, 16 and 31 and interpolates in the code between them, with code 7 as a check (0.26, 0.42 and 0.15 ps off the line at tt, ss and ff against a 2 ps bound). The one-hot sum's error is printed beside it.

**Long pulses taken after one-UI runs came out wide.** With the long pulses measured inside the one-UI pattern, a long fall 170 ps after a one-UI low was up to 2.5 ps wider at ss at code 31. The long pulses now run first, in their own rise and fall pairs.

**One-UI runs eight codes apart missed the ss table.** At codes 0, 8, 16, 24, 28 and 31 the short-pulse table at ss was 21 ps off at code 20, because the short pulse vanishes between codes 16 and 24 there. The one-UI runs stay four codes apart.

**A DC sweep of the levels still failed.** A `dc` sweep of a test source failed at its first point even where `op` converged, with behavioural inputs, with a supply ramp and with a plain source, and its transient operating point then ran for about 6 minutes. The levels fit keeps one `op` for each point, at codes 0, 5, 10 and 15 with a check at 8, and takes the output resistance from one `ac` run with side N's test current in quadrature in place of two `tf` runs.

**A 3 ps step stopped the timing run at tt.** It ended with a time step too small at the ser source, 137 ps into the run, so the timing run keeps 1.5 ps.

**The fits still take about 5 CPU minutes a corner.** After the changes above they took 322, 302 and 347 CPU s at tt, ss and ff (from 661, 686 and 898 s) with t_d within 0.5 ps of the earlier fits (4.5 ps at ss code 20 for the pulse after a one-UI run, where that pulse vanishes), levels within 0.3 mV, resistances within 0.08 % and the model's training eye unchanged to 0.001 mA (`bench/fits.py` outside signoff, run side by side on a shared machine), and 401 to 459 s in the CI run of ba20f4e, where every bench shares the cores. The timing run takes about 210 s of it: 8.7 ns of the delay line, edge, predriver and both sides at 1.5 ps, of which the one-UI runs are about 5 ns. The levels fit takes 45 to 72 s, about 1 s an operating point with 20 fixed source steps.


**Larger steps and looser tolerances stopped the timing run (fits, third round).** On the tt timing run (delay line, edge, predriver and both sides), trapezoidal integration and gear at 2.5, 3 and 4 ps stopped with a time step too small at ser or inside the ser inverter 70 to 590 ps into the run, also with itl4 100, trtol 20, xmu 0.4, chgtol 1e-12, abstol 1e-10, vntol 1e-4, gmin 1e-9, rshunt 1e6, the default sparse solver, and a plain two-device inverter in place of the kit's. The same deck without the two sides failed the same way, and the delay line with the edge gates alone ran through. Tighter truncation (reltol 5e-4 or trtol 1) ran through the first 0.3 ns of that deck at 4 ps but lost the operating point with both sides. Backward Euler ran through at 2 and 4 ps but took more steps (385 and 361 CPU s against 205 s) and moved the pulse after a one-UI run by up to 14 ps; at 8 ps it stopped at 1.74 ns. Gear at 2 ps ran through at tt in 171 s, and gear at 1.5 ps with the charge fit's looser tolerances in 180 s, every width within 0.25 ps. With the units' data gates alone (below), trapezoidal integration stopped at 0.73 ns at ff and gear with the looser tolerances at 1.23 ns, so the timing run uses gear with the default tolerances at 1.5 ps. A step above 1.5 ps remains the one way to a much cheaper timing run, and the device behind the failure has not been found, as at the lane's ff corner.

**Fewer source steps lost the levels fit's first operating point.** With 10 or 6 fixed source steps in place of 20, source stepping failed at the first operating point of the tt levels deck and ngspice fell back to the transient operating point, which is slower than the 20 steps it was meant to save. The levels fit keeps 20 steps and runs fewer points instead (below).

**The fits take about 3.5 CPU minutes a corner (third attempt).** Two changes took them from 308, 323 and 368 CPU s at tt, ss and ff to 216, 198 and 248 s (`bench/fits.py` outside signoff, three to five fits side by side on the machine). The levels fit runs each state and group whose code cannot move the pads (every steady state, and the group of the other edge in a pulse state) at code 0 only, with code 15 as a check, since a disabled unit holds its group's steady level: 31 analyses instead of 49, with every level the same to 1 uV at the three corners. The timing run carries each side's units as their data gates alone (`predrv_gateload` with the fins of the unit's data devices times each instance's k, read from `cells/unit.sp` and `lane/drv.sp`), which halves its devices; a second run of 0.36 ns at td code 16 with both sides and the pads gives the gate edges, the rise lag and the side skew, and its pulses must sit within 1 ps of the first run's (0.02 to 0.04 ps at the three corners). Against the fits before, every long pulse moved by at most 0.13 ps and every pulse after a one-UI run by at most 0.13 ps, except at ss codes 17 to 23, where that pulse barely reaches mid-supply and moved by up to 4.4 ps (code 20, fall); the gate edges, now from one code, are 0.16 to 0.26 ps slower than the mean over every code before, the rise lag and the skews moved by under 0.1 ps, and the levels, resistances, currents and charges are unchanged. In the gate-load run a unit's drains swing from rail to rail, so its gate edges were 1.3 to 1.5 ps slower than with the sides, which is why they come from the second run. What is left: the timing run about 110 s (8.7 ns at 1.5 ps, now mostly the predriver's devices), the charge run about 35 s, the levels 28 to 47 s, and the unit and serialiser fits about 10 to 15 s each. In the clean-clone CI run of 689ad75 the fits took 276, 263 and 338 CPU s at tt, ss and ff in the lane bench and 269, 240 and 298 s in the model bench, against 425, 402 and 459 s and 430, 401 and 448 s in the CI run of ba20f4e, and the whole run took 33 minutes against 41. The aim of about 2 CPU minutes a corner stays open (`fit_time`).
## Predriver, second version

**The first predriver lost the narrow pulses in its tapers.** Before the change we drove dline, edge and the first predriver into both driver sides (pads into 50 ohm) at ss, every td code, and took each pulse's width at the edge outputs and at the sixteen unit gates. Codes 0 and 1 gave no usable pulse at the gates, code 2 gave runts, and the first full pulses came at code 3, where the gate widths already spread from 14.0 to 22.4 ps. The run was a one-off ngspice deck on the cells of commit ca006e0, schematic, at ss (0.665 V, 95 C).

| td code | rp (ps) | rpb (ps) | fp (ps) | fpb (ps) | pulses at the unit gates | width there (ps) |
|---|---|---|---|---|---|---|
| 0 | 13.5 | 13.9 | 14.2 | 12.5 | 0 of 16 | none |
| 1 | 15.9 | 17.9 | 16.6 | 17.0 | 2 of 16 | 6.1 to 6.9 |
| 2 | 18.6 | 21.3 | 19.3 | 20.5 | 15 of 16 | 7.2 to 17.3 |
| 3 | 21.5 | 24.5 | 22.1 | 23.6 | 16 of 16 | 14.0 to 22.4 |
| 4 | 24.4 | 27.8 | 25.1 | 26.8 | 16 of 16 | 20.3 to 26.8 |
| 5 | 27.4 | 30.9 | 28.1 | 29.8 | 16 of 16 | 24.8 to 30.4 |
| 8 | 36.7 | 40.4 | 37.4 | 39.2 | 16 of 16 | 35.9 to 40.5 |
| 16 | 61.7 | 64.6 | 62.5 | 63.4 | 16 of 16 | 61.3 to 65.0 |
| 31 | 108.4 | 108.1 | 109.1 | 106.8 | 16 of 16 | 105.3 to 110.6 |

The predriver now forms each pulse in its last stage from the main level m and its delayed copy md, each on its own taper, so only full-width levels cross a taper.

**Both ends of a pulse now came from one line output, and the rise and fall widths drifted apart.** The old pulse gates ended every pulse on a falling line output (serdb for rise, serd for fall). md follows serd both ways, so a rise pulse ends on a rising output and a fall pulse on a falling one, and the line's two stages, with pmos to nmos ratios of 1.5 and 1.27, grew the two differently with the code: 94.6 against 106.0 ps at code 31 at ss, at the edge outputs. The second stage now has the first stage's ratio (17 fins), which left 95.2 against 98.3 ps, most of it a fixed offset.

**The last stages turned the shortest pulses into runts.** With last stages at a fan-out of about 8 into the unit gates, a 10.2 ps rise pulse at the edge cell arrived as 7.6 ps at the side-P gates at tt and swung only 70 % of the supply. The emphasis last stages and their enable stages are twice as strong per unit now, and the main level taper drives them at a fan-out of about 3.5.

**The level taper's two edge directions differed, and so did the four pulse kinds.** With pmos to nmos at 1.25 to 1.4, the pmos-led edge crossed the main level taper 3.4 to 5 ps later than the nmos-led one at ss. The pulses that start on the slow edge came out short and the others long: 16.0 to 21.9 ps at code 0 at ss. A ratio of 2 in the level tapers brought the kinds within 2.2 ps of each other, but it moved the main P/N skew up (last entry).

**The shortest pulse then sat above 16 ps at ss.** Code 0 gave up to 17.5 ps at the unit gates. The inverter ahead of m in the edge cell is weaker now (4 and 5 fins), so it takes more of the line's fixed delay off every pulse, and side N's pulse-ending devices are half as large again as side P's. Code 0 is now 15.3 ps at ss.

**td_high missed at ff by a hair.** With load units of 0.35 and 0.60 fF the shortest code-31 pulse at ff was 39.9992 ps. The units are now 0.36 and 0.625 fF, and the most significant loads are trimmed by 0.1 and 0.15 fF so the 15 to 16 step at ss stays in line with the others. ff now gives 40.8 ps, 0.8 ps above the limit.

**A DC operating point of the dline bench took 46 s, and a run per code about 70 s.** Gmin stepping failed every time and source stepping finished after about 3800 iterations, so 32 codes would have cost over 35 minutes at tt. The bench now starts from zero with the supply ramping and steps every code in one transient.

**Switching codes inside that run shortened two pulses.** The line's code inverters are minimum size, so at ss a load switched in 100 ps before an edge was not yet fully on, and the code-16 rise pulse came out 2.4 ps short, which gave a 6.0 ps step. With 500 ps windows the code-31 fall edge was also still inside the line when the next code switched in. The bits now change 150 ps ahead in 600 ps windows (100 ps ahead in 350 ps windows at ff).

**The bench stopped at ff with a time step too small.** With a 2 ps largest step, with or without gear integration, ngspice gave up about 80 ps after the first edges, at a node inside the kit inverter that drives ser. Looser tolerances (reltol 2e-3) or a 1 ps step ran through, and the bench uses gear and 1 ps at ff.

**The emph bench's operating points would not converge.** A .dc sweep over the codes lost its solution at the first code step and fell back to a transient operating point that failed. Fresh operating points converged through source stepping in about 2 s at tt and ss, but at ff some failed in the kit inverters' extracted networks, some needed more than 100 iterations, and the transient fallback stopped with a time step too small at its default 100 ns step. The bench now feeds m, mb, md and mdb from static sources, goes straight to source stepping, raises the iteration limit to 1000, sets rshunt to 100 Mohm and gmin to 1 nS (under 0.1 mV on the pad levels), runs the transient fallback at 1 ps for 1 ns, and solves each new code in the previous data state before changing the data. tt and ss now run through (342 s and 178 s of CPU). At ff an operating point still fails at rise code 7 in the last attempt, so the bench gives no ff figures yet. The next attempt should take the static levels from one transient that steps through the states, as the dline bench does.

**The balancing dummy no longer matched a data edge.** The new level tapers and last stages draw more charge: at tt a data edge took 492 to 501 fC with every emphasis unit on and 265 to 271 fC with none, against 160 fC for a tog edge with the old 150 fF dummy capacitors, 330 fC apart. With 470 fF a tog edge draws 386 to 389 fC at tt (short predriver runs with both driver sides as load, one edge of each kind). The predriver bench (PRBS7) at ss gives an imbalance of 146 fC per UI with every emphasis unit on and 72 fC with none, against 0.15 pC. The capacitors scale with cscale while most of a data edge's charge sits in transistor gates, so the dummy falls behind at ff (the fits' entry above gives 227 fC there). Gate loads in place of the capacitors should track the corners and were not tried.

**The predriver's P/N skew is still over its budget.** On the predriver bench at ss the gate edges of side P and side N differ by up to 4.9 ps beyond the skew of their inputs (8.1 ps with it), against 2 ps and the first version's 3.4 ps. At the unit gates in the dline bench, where the edge cell's own m and mb skew is included, the main edges differ by 3.2 ps at tt, 3.7 ps at ss and 2.9 ps at ff. The main/pulse skew is within budget: -0.6 to -0.5 ps on the predriver bench at ss, 0.6 to 0.7 ps in the dline bench at every corner. The ratio of 2 in the level tapers, which evens the pulse kinds, is the cause. A stronger pmos in the main stacked inverter should narrow the skew for both data directions, but it loads the level taper and costs td_high at ff, where only 0.8 ps is left, so it was not tried.

**The level tapers' ratio of 2 set side P against side N.** We timed every stage of the predriver at mid-supply on a short copy of the bench's deck (the deck that signoff writes, cut to 3.3 ns). At ss the main level taper's rising output crossed 4.4 ps ahead of its falling one. For any data edge one side's taper rises while the other's falls, so the main and pulse-start gates of the two sides switched up to 4.9 ps apart beyond the skew of their inputs, and the pulses that start on the fast edge came out up to 3.1 ps longer than at the inputs and the others up to 3.3 ps shorter. The pulse-ending gates come through the delayed tapers and were within 1.5 ps of each other. Most of it sat in the first stage, whose rising output took 9.0 ps against 12.9 ps for the falling one with 20 nmos and 40 pmos fins. We tried 26 nmos and 34 pmos fins in that stage of both main tapers, which keeps the 60 fins on the edge cell. With `signoff sim signoff/blocks.toml predrv` (schematic) the figures moved as follows.

| corner | own P/N skew (ps) | with the inputs' skew (ps) | main/pulse skew (ps) | pulse width change (ps) | charge per UI with a data edge (fC) |
|---|---|---|---|---|---|
| ss, before | 4.87 | 8.11 | -0.63 to -0.45 | -3.29 to 3.12 | 474.5 |
| ss, 26 and 34 fins | 1.39 | 4.56 | -0.59 to -0.40 | -0.39 to 1.71 | 475.2 |
| tt, before | 3.26 | 5.63 | -0.53 to -0.40 | -1.99 to 1.91 | 545.8 |
| tt, 26 and 34 fins | 0.86 | 2.66 | -0.50 to -0.37 | -0.43 to 0.91 | 545.4 |
| ff, before | 2.46 | 4.35 | -0.48 to -0.38 | -1.36 to 1.37 | 620.5 |
| ff, 26 and 34 fins | 1.06 | 1.77 | -0.47 to -0.36 | -0.60 to 0.85 | 619.7 |

The ff rows come from a copy of the same deck that ramps the supplies over 100 ps and starts with uic, because the bench does not run at ff before or after the change. Its operating point fails in dynamic and true gmin stepping, in source stepping and in the transient fallback, and a short copy failed the same way with `noopiter gminsteps=0`, with itl1 at 1000 and with rshunt at 1e10. This first attempt closes the 2 ps budget at every corner on the predriver bench, with the charge per UI within 0.15 % of before and every pulse kind nearer its input width. What is left at ss is the rise group's pulse-ending path at 1.4 ps, which the change does not touch. The dline, emph and lane benches were not run with it.

## Emphasis bench

**The emph bench's operating points still failed at ff.** Each static state was its own operating point, and at ff source stepping lost the solution around rise code 7. The bench now steps through the loop states in one transient from zero and through the open-pad states in a second one, with the data levels and code bits from piecewise-constant sources through kit inverters, as the dline bench does. Each level is read at the end of its hold, and no figures are printed when a read fails or when the level moved by more than 1e-4 of its code's high-to-low step over the last quarter of the hold. Loop states hold 250 ps and open-pad states 600 ps after a 1 ns start, and 400 ps and 1 ns at ss, where 250 ps left 2.5e-4. A largest step of 4 or 10 ps stopped with a time step too small at the first code change (also with direct sources in place of the kit inverters, with trap integration, and with cshunt at 1 and 10 aF), so the bench keeps 2 ps, and 1 ps at ff. With `signoff sim signoff/gilda.toml emph` (schematic) the largest drift was 8.5e-5 at tt, 3.8e-5 at ff and 9.8e-5 at ss, and the runs took 361 s, 673 s and 513 s. The transient carries none of the old rshunt and gmin, so the figures moved a little: at tt the largest rise share is 46.641 % against 46.632 %, and the static spread 0.0066 mV against 0.0050 mV.

**The emph bench's time-out was never set from its CPU time.** The bench had no `minutes` key, so signoff's default of 30 minutes applied, and the deck printed no CPU time. With `rusage time` at the end of the dline and emph decks, the CI run of 6cbe53b printed 946 s of ngspice analysis time for emph at ff, beside the other benches (702 s run alone), which leaves a factor of 1.9 against 30 minutes, under the factor of two that machines of this kind can differ by. emph now has 40 minutes, a factor of 2.5. The next clean-clone CI run, of cdb9bed, was slower throughout (35 minutes against 28): emph took 1034 s at ff, a factor of 2.3, and dline 451 s against its 30 minutes. The run after it, of 97454c6, gave emph 1094 s at ff, so emph now has 50 minutes, a factor of 2.7 over the slowest run seen.

**The emph bench's transient cost a third of CI's CPU.** Stepping the static states through a transient at 2 ps (1 ps at ff) took 791, 1364 and 1217 s of ngspice at tt, ss and ff in the clean-clone CI run of 5263b6a, and the planted weight swap ran it again at every corner. The bench now takes one DC operating point a state, with the data levels and code bits on ideal sources. On the way there:
- Each operating point in ngspice's default order converged at tt, but the direct Newton start failed every time and dynamic gmin stepping took about 2200 iterations and 7.4 s a state, about 13 minutes for the bench.
- Source stepping alone took under half a second a state at tt. At ff it failed from the first state, and the transient operating point behind it, at its default 100 ns step, stopped with a time step too small after about 100 s. With `rshunt=1e10` every state at tt, ss and ff converges in source stepping.
- reltol at 1e-4 or 1e-5 (also with rshunt at 1e8) lost source stepping at tt, so the bench keeps ngspice's default of 1e-3.
- The transient operating point alone, from zero with the sources ramped over 100 ps, took 4 s a state at tt and left 3e-5 V (2.6e-4 of the level) after 1 ns at 2 ps, and at ff it stopped on one of six states at 2 ps. The bench keeps it only as the fallback, 2 ns at 1 ps. In a trial at ff with 20 fixed source steps one state went through it, and every share stayed within 0.0001 points of the run without it.

`signoff sim signoff/gilda.toml emph` (schematic) with the transient deck of 5263b6a and with the new one, two runs at a time beside other jobs on the same machine:

| corner, deck | rise max (%) | fall max (%) | rise zero (%) | fall zero (%) | rise step (%) | fall step (%) | static spread (mV) | analysis (s) |
|---|---|---|---|---|---|---|---|---|
| tt, transient | 46.6408 | 46.6240 | 0.0140 | 0.0097 | 3.1177 | 3.1182 | 0.0066 | 183 |
| tt, operating points | 46.6381 | 46.6381 | 2.5e-7 | 1.9e-9 | 3.1190 | 3.1189 | 0.0211 | 53 |
| ss, transient | 46.6078 | 46.6118 | 0.0004 | 0.0023 | 3.1170 | 3.1178 | 0.0115 | 449 |
| ss, operating points | 46.6094 | 46.6092 | 1.2e-7 | 2.3e-7 | 3.1182 | 3.1182 | 0.0003 | 43 |
| ff, transient | 46.6515 | 46.6480 | 0.0001 | 0.0008 | 3.1205 | 3.1190 | 0.0119 | 523 |
| ff, operating points | 46.6508 | 46.6508 | 2.0e-6 | 2.9e-5 | 3.1193 | 3.1193 | 0.0013 | 111 |

The largest shares and the steps moved by at most 0.04 % of their value, and no step goes backwards. The code-0 shares and the static spread are differences of levels that should be equal. In the transient they held what the hold left of the settling tail, and the code-0 shares now fall to 1e-5 % or less. The open-pad levels converge to about 2e-5 V only (at tt the four steady-high states read 0.368126 or 0.368147 V), so the static spread now shows that residue, 0.0003 to 0.021 mV against the row's 5 mV. With the weight swap planted, the tt and ff runs give 2 backward steps and a largest rise step of 9.35 %.

At the crossed corners ff_rc_high ran through with source stepping (`signoff sim signoff/crossed.toml emph --corner ff_rc_high`, 297 s, rise and fall max 46.814 %, steps 3.1235 %, no backward step, static spread 0.014 mV). At ss_cold source stepping failed on 11 of the first 13 states, and each transient fallback took about 20 s, so that run was stopped. There rshunt at 1e9, itl2 at 200 and 20 fixed source steps failed as well. rshunt at 1e8 converged the first 12 states at 2.9 s a state, but at tt it took three times as long as with 1e10 and moved the code-1 rise share by 0.008 points (largest rise step 3.1264 against 3.1190 %). Dynamic gmin stepping ahead of source stepping converged them too, but it took 7.4 s a state at tt in the first attempt above, so the deck puts it first only below 10 C with a supply under 0.7 V, which is ss_cold alone. ss_cold then ran through in 589 s: 101 states converged in gmin stepping, two in source stepping and one in the transient fallback, with rise and fall max 46.632 %, steps 3.1188 %, no backward step and a static spread of 0.0068 mV. ff_hot and ss_rc_low ran through in source stepping alone in 47 and 46 s, with largest shares of 46.501 and 46.072 % and largest steps of 3.1155 and 3.1044 %, within 0.08 % of the transient deck's crossed runs.

## Lane bench and training

**The ff lane ran past its time-out in CI.** On a slower machine of the same kind the ff lane took longer than the bench's 45 minutes: it ran with a 1 ps step, 127 settling bits and a supply that ramped from zero, and CPU time on machines of this kind varies by a factor of two. The ff lane now runs with a 1.5 ps step, the supply starts up with the bondwires carrying current, and 48 settling bits replace 127, because with the ramp it was the supply's ringing for some 7 ns that set the count (from 93 bits on the tt figures equalled those after 127). With the rebuilt predriver a 1.5 ps step still stopped at 0.86 ns when the supply ramped from zero, and ran through from a supply that starts up. The bench prints the CPU time of each step.

**The model's bits were taken for the lane's.** The first lane bench with training compared the logic's PRBS7 on the model with the bits sent to the transistor lane and stopped at every corner, because the logic's generator has run since bring-up and its bits start at another point of the period. The bench now checks that the model's bits obey the PRBS7 recurrence and measures the model's eye on its own bits, over the same three whole periods.

**The rebuilt predriver broke the ripple row at ff.** With the trained codes (rise 12, fall 15, td 31) the ff lane was error-free with a 4.69 mA eye but had 40.7 mV of ripple against 40 mV, steady at 38 to 40.5 mV in every 64-bit window, so it was no start-up remnant. The charge fit showed 227 fC a UI following the data at ff against 87 fC at tt, because the dummy's capacitors shrink with cscale while the data edges' gate charge grows. The dummy capacitors went from 470 to 800 fF, which leaves -1, 83 and 61 fC at tt, ss and ff on the same fit.

**The model's eye is 30 % high at ss (first attempt).** On the same bits and trained codes (rise 10, fall 15, td 13, pcal 40, ncal 38) the transistor lane gave 3.39 mA and the model 4.43 mA, against 11.6 % at tt and 3.3 % at ff. The model's eye is also wider at ss (0.85 against 0.78 UI). Its data path carries no data-dependent jitter and its unit-gate waveforms are ramps with the fitted edge times, while at ss the predriver's P/N skew is 4.9 ps and its edges are slowest; the next attempt is to fit the gate waveform's shape and the P/N skew from the timing fit and carry them into the pulse block.

**The tt lane stopped with a time step too small.** In the CI run of commit bf7e4ea the tt lane, at a 2 ps largest step with the trained codes (rise 6, fall 10, td 27) and the 800 fF dummy, stopped at 9.3 ns with the same Newton failure as ff, while ss ran through at 2 ps and ff at 1.5 ps. The failure is not tied to the start-up or to one corner. The lane now runs at a 1.5 ps largest step at every corner, which costs about a third more CPU time at tt and ss.

**The model's eye was 20.7 % high at tt in CI.** In the CI run of 091562b, with the parameters refitted for the 800 fF dummy, training chose rise 6, fall 10 and td 27 at tt, and the model's eye exceeded the transistors' 3.73 mA by 20.7 %, against 11.6 % at rise 8, fall 12, td 24 before. The model row stays open at tt and ss with this and the ss entry above as its first attempt.

**The model's eye against the transistors, second attempt.** The first period of the tt lane of the CI run of 091562b was rerun with the pads, the unit gates and the coupling capacitors probed, and set against the model on the same patterns. Three differences were found and two were wrong in the model:
- The bench, not the model. The lane ran with every group on from t = 0, so the pads sat in a steady low through the reset until the first bits reached the unit gates at 2.62 ns, and that moved the coupling capacitors' differential charge by 44 mV. The start charge also left out the pulses, which move the mean by 17 mV at rise 6, fall 10. The optical mean over the first period was then 0.17 to 0.25 mA above the model's and drifted by 0.13 to 0.15 mA over the compared bits at tt and ff. The start charge now comes from the fitted levels and the pulses' share of a PRBS7 period, and the groups come on with the first bits (`bench/lane.py`), which held the drift to 0.015 mA over the first period.
- A pulse that follows a one-UI run is shorter. At td code 27 the rise and fall pulses at the unit gates were 40 to 47 ps after a one-UI run and 54 to 56 ps after longer runs, because the delayed copy of a one-UI pulse leaves the line and the md taper narrowed. Half of the PRBS7 edges end a one-UI run, and the model had given them all the full width. A sixth fit run (`fit_short`) now measures the line's delay of such an edge at nine td codes, and `gilda_pulse` uses it. At ss the longest codes leave no pulse after a one-UI run.
- A rising main gate crosses mid-supply 2.5 ps later than a falling one (3.6 ps in the lane, where ser and serb also differ), and side N runs 0.7 ps from side P. Both are now fitted and placed in the pulse block. They moved the model's eye by 0.2 % only.

On the transistor predriver, both sides and the channel with ideal supplies and ideal ser (one PRBS7 period at rise 6, fall 10, td 27, tt), the model's eye went from 4.551 to 4.080 mA against 3.972 mA. On the CI waveforms of 091562b, with a first five-code version of the short-run fit, the model's error fell from 20.7 to 8.1 % at tt, from 31.9 to 19.9 % at ss and from 3.1 to 2.8 % at ff. Tried on the same comparison and not kept: 50 and 100 fF more pad capacitance (a side's own output capacitance in an AC run is 47 fF at 18 GHz and 91 fF at 2 GHz) lowered the model's eye by 0.4 and 0.9 %; gate ramps 1.5 to 3 times the fitted ones lowered it by up to 4 %, but the gate edges measured in the lane are the fitted ones; and a gate-drain coupling of 1 to 4 fF a unit raised the model's eye instead of lowering it.

With these changes `signoff sim signoff/gilda.toml lane` (schematic, before the source and tolerance change below) trained rise 11, fall 15, td 24 at tt and rise 11, fall 15, td 12 at ss. The transistor lane gave 4.44 and 3.46 mA with 0 errors in 381 bits, and the model 4.61 and 4.28 mA, so the error is 3.8 % at tt, within the row, and 23.8 % at ss, still missed (second attempt at ss). At ss the model against the transistor predriver, sides and channel on ideal supplies and an ideal ser is only 3.2 % high (4.294 against 4.162 mA on one PRBS7 period), so the rest comes from the serialiser and the supply. In the first 14.6 ns of the ss lane the ser edges move by 12 ps peak to peak about their bit times, with about 2 ps rms left within each class of run length before the edge and under 1.5 ps between the four mux slots, and a rising main gate crosses 8.7 ps later than a falling one, against 2.6 ps in the timing fit, whose ser and serb come from kit inverters. In the CI run of 287a837, with the lane's sources and tolerances of that commit, the error was 3.9 % at tt, 23.8 % at ss (4.28 against 3.46 mA) and 1.3 % at ff. The first 14.6 ns of the ss lane with both die rails on ideal sources gave a 3.87 mA eye on the first PRBS7 period against 3.50 mA with the bench supply, while the model's eye does not move when its supply is made ideal, so about 0.37 mA of the ss gap is the supply's and about 0.29 mA lies between that lane and the same predriver and sides on an ideal ser. A third run of the same 14.6 ns tied vss_die to the board and put both bondwires' inductance in the vdd path: the differential ripple stayed at 18.3 mV, the die's common-mode bounce against the board fell from 288 to 9 mV peak to peak, and the eye came back to 3.83 mA. The supply's share of the ss gap is therefore the die's common-mode bounce, not its differential ripple. How the bounce reaches the eye is not found yet. A fourth run with the bench's clock and data sources and their kit cells on the die's rails instead of the board's gave 3.59 mA, so the board-referenced inputs carry only a small part of it. The model splits the die voltage evenly between the rails and has no common-mode bounce, and its differential ripple at ss was 37.5 mV peak to peak against 18.5 mV on the transistors (3 PRBS7 periods, trained codes). Model experiments on the ss waveforms of that CI run, kept in no file: the far end referenced to the board with the pads' common current returning through both bondwires, which gave 200 mV of common mode at the pads against 145 mV on the transistors, left the eye at 4.28 mA, and at 4.20 mA with a rise lag of 8.9 ps, the same as without it; random jitter of 2 ps rms on every phase edge lowered it to 4.19 mA; and a delay of 400 ps a volt of die-supply droop on every ser edge lowered it to 4.14 mA with the transistors' eye width (0.78 UI). The next attempt is to find the path from the bounce to the eye on the transistors, then to carry it, the serialiser's data-dependent edges and the lane's gate rise lag into the model.

**The model's eye against the transistors, third attempt: the bench's references.** The logic that drives d, por and the register outputs sits on the die, but the lane bench drove them from the board, so the die's common-mode bounce against the board (288 mV peak to peak at ss) landed on the leg enables' inputs and the delay-line code. With the register outputs, d and por on the die's rails as well as the clock sources, the first 14.6 ns of the ss lane gave 3.80 mA against 3.50 mA, close to the 3.83 mA with vss_die tied to the board. The lane bench now puts d, por and the register outputs on vss_die with the logic's own supply, and the phases still come from the board (commit d602510). A CI run on a clean clone of d602510 met every lane row and gave a model error of 3.7 % at tt, 14.5 % at ss (3.74 against 4.28 mA) and 1.9 % at ff, so the row is met at every corner and is no longer open. What is left at ss is the die's common-mode bounce, which the model's supply does not carry (open item model_supply), and the serialiser's data-dependent edges.

**A 1.75 ps step also stopped at ff.** With the sources as behavioural pwl and looser Newton tolerances, the ff lane of 091562b at 1.75 ps stopped at 1.410 ns with a time step too small, where the 2 ps run stops, and with rshunt at 1e12 it stopped at 7.72 ns instead. The tt lane at 2 ps stops at 9.295 ns with or without rshunt. Each time a step at the cap fails Newton and twelve cuts down to 2.5e-24 s fail as well. Five of eight failures came 29 to 45 ps after a rising ck0 or ck180 edge, with the output of div2's k180 load inverter moving most, and a 1 fF diagnostic capacitor there moved the tt failure to 5.795 ns. The cause was not found, so the lane keeps 1.5 ps.

## Block benches

**The predriver and serializer benches could only run the typical models.** Both loaded the tt model file by its path on the machine, fixed the temperature at 25 C and read the kit cells from `build/kitcells.spice`, which only `make kitcells` writes. They now include nothing but `lane/drv.sp` and `lane/lm84.sp`, and `signoff sim signoff/blocks.toml BENCH --corner X` gives them the corner's models, temperature, vdd, rscale and cscale and the netlists of the cells they use, kit INVx2 and BUFx4 included. At ss the predriver bench still gives the figures of the earlier runs: 4.87 ps of P/N skew at the unit gates beyond that of the inputs (8.11 ps with it) and a main/pulse skew of -0.61 to -0.45 ps.

**The zout bench no longer matched the driver side.** It instantiated drv with one set of leg enables, from before the main, rise and fall groups got their own, and ngspice stopped at once with too few parameters for drv. The bench now gives the three groups the same enables from the cal code, as in traffic. At code 25 a side measures 50.2 ohm in both states at tt and 65.3 ohm (high) and 63.3 ohm (low) at ss, where calibration picks a higher code.

**The lm21 bench's first runs stopped at once.** The first version loaded each q with mux41_dff, a subcircuit of the mux41 cell, but instantiated no mux41, so signoff put only lm21 and the kit cells into the run's netlist and ngspice stopped on an unknown subcircuit. The deck now includes the mux41 schematic, which signoff copies into the run. The next run compared q with half the supply by `>` and `<` in `let`, which ngspice's control language reads as output redirection, so no comparison was made. The deck uses `gt` and `lt`, as the comparator bench does.

## Calibration bench

**The logic inside ngspice stopped the calibration transient.** The first zcal bench ran gilda_zcal in Icarus through ngspice's d_cosim, with the replicas, vref and the comparator in one transient. Every output event of the logic arrives 1 ns after its Verilog edge, at a time ngspice has not been told of, and the analog solver stops there with a time step too small unless its largest step stays at 10 ps or a pulse source puts a breakpoint on every event. At 10 ps one calibration at tt took 11 minutes of CPU. With breakpoints on the events it ran with an ideal comparator, but a transistor comparator's decisions feed events back into the logic while the solver may still reject the time step, and the co-simulator cannot step back: the run stopped with "time step too small, cause unrecorded" 450 ns in. The bench now runs gilda_zcal's algorithm itself, one decision at a time: the replicas and vref sit in one ngspice at DC, the comparator in a second ngspice decides from their levels through their source impedance, and the decisions are then played into gilda_zcal in Icarus, which must ask for the same controls at every strobe and end with the same codes.

**The comparator's decision stopped at tt with a large time step.** With the comparator alone and a 20 ps or 100 ps largest step, ngspice stopped 90 ps into the evaluation at the input node, where the input pair's kickback moves it. Gear integration with a 5 ps largest step runs through at tt and ss, so each decision is a 1.2 ns transient at 5 ps. At ff some samples still stopped at 5 ps, and in the first CI run of the bench (be3327e) sample 4 at ff ended the whole corner. A decision whose transient stops is now run again at 2 ps and then 1 ps, and the bench prints how many were.

**A start state for the comparator's output latch broke decisions.** To help an operating point at ss and -5 C, the decide deck once set the output latch's state with a .nodeset. In the same CI run sample 19 at tt then lost its operating point at that latch, and with ngspice's optran fallback in its place every decision of several samples read high whatever the input. Both were taken out. Sample 7 at ss and -5 C, where one decision had lost its operating point at 5 ps, calibrates with that decision run again at 2 ps.

**The lane's states behind the predriver were slow and did not always converge.** The first deck of the lane's steady states put the sides behind the predriver at the trained codes. Each operating point then took about 4 s under gmin stepping (27 s for the four states of one code at ss), and with KLU and source stepping alone sample 0 at ss lost its operating point at pcal 40. KLU with its default stepping ran every point in about 18 s a code, which is still as much as the rest of a sample for the five codes measured. Since every gate of the predriver sits at a rail in a steady state, the deck now drives each group's unit gates at the predriver's levels, and the predriver deck runs on the first sample only as a check (0.005 % apart at ss).

**The first lane-state run at ss took the bench's current.** In the first full run the lane's states were swept about VDD/4 over 50 ohm (3.3 mA at ss) and not about the lane's own pad current (2.3 mA), because the bench's current reused the name of the lane's. It showed as the same current in every sample, and gave 6.5 % in place of 5.3 %. Only the corrected run's figures are kept.

**A decision's threshold moved with its solver path, so its work could not be cut much.** To bring the bench's CPU time down we tried a larger step and other operating-point methods on the decide deck at tt (sample 0), and found the threshold by a 20-step bisection on inn in the trim's phase (trim code 44) and in replica A's phase. At a 10 or 20 ps largest step the first decisions stopped with a time step too small, and one that ran through at 10 ps with inn 4.3 mV above vref read high where the 5 ps run reads low. Source stepping found the operating point in 82 Newton iterations against 389 for gmin stepping, but left the output latch in its other state and moved the bisection's threshold by 43 uV in replica A's phase, 1.2 % of a code. A direct Newton start fell back to gmin stepping after 100 iterations and still moved it by 7 uV, because the nodes between off devices converge to other values. The decision is not even monotonic there: in the trim's phase 4.219 and 4.3359375 mV read high, while 4.3, 4.3359 and 4.33599 mV read low, whatever decisions the same ngspice ran before. A sample with a decision that close to its threshold would change its codes with any change to the solver's path, so each decision keeps its operating point and steps, and only its transient now stops once the decision has settled. Every decision of 6 samples at tt and at ss came out the same, and on those 6 samples at tt the bench took 37 % less CPU time, which leaves a corner above the 1500 s aimed at (Impedance calibration, CPU time).

**A decision that lost convergence was read as a stop.** With the early stop, ngspice ends a transient that meets its stop condition with "tran simulation interrupted", the words it also prints when a transient's operating point fails. At ss_cold (`signoff sim bench/studies/crossed.toml zcal --corner ss_cold`, commit cf91e19) a decision of sample 4 lost its operating point, the bench saw no error, and it stopped at the read of v(out), which was then a scalar. A decision now counts as failed when its transient was interrupted without a met condition, and it runs again at the next smaller step as before.

## Comparator

**The first trim had an offset of its own and uneven steps.** The first capacitive trim switched its binary capacitors through switches of 1, 1, 1, 2 and 4 fins, so the switches' capacitance did not follow the weights, and at tt the code-16 threshold sat 1.7 mV off zero. With binary switches it came to 0.8 mV, but it moved to -1.0 mV with a 1 ps instead of a 5 ps step, and single steps ran from 2.7 to 7.6 mV. An element that was off floated, and the set-reset latch's NAND gates hung straight on the StrongARM's outputs, so each decision's operating point could settle the floating elements and the bistable latch differently. A park device now holds an off element at VDD, and the latch sits behind two inverters that the precharge resets. The code-16 threshold then came out the same to 0.01 mV at 5, 2 and 0.5 ps and with reltol 1e-5. The one-fin park devices still shortened the 15 to 16 step to 2.9 mV against 4.2 mV around it, so every part of an element now scales with its weight (switch and park fins, capacitor and wire load). In the cell as built the steps at tt run from 4.4 to 5.2 mV (0.15 mV resolution) and the code-16 threshold lies within 0.05 mV of zero.

**Decisions stopped with a time step too small, and some operating points ended in NaN.** At a 5 ps largest step under gear, 31 of 100 decisions at tt and 12 of 100 at ff stopped with a time step too small (four mismatch seeds, 25 decisions each, on an earlier version with 2 fF integrating capacitors and no wire load on the trim elements). Each failure names swapb or an input gate, when the x nodes meet the tail at the end of regeneration, and the failures stay with ideal resistors in place of the input-order gates. A 2 ps step ran all of them through. On the built cell the operating point of some mismatch samples, which starts from the last decision's regenerated state, ended in NaN at tt. `rshunt=1e10` removed it. With the shunt a 5 ps step still stops 10 of 100 decisions at ff on the built cell (none at tt), and with gear, 2 ps, reltol 1e-4 and the shunt every decision of the seed study ran through (31 samples at each of three corners).

**A trim of MOS capacitors lost its operating points.** PMOS devices with drain and source on the x node and the trim bit on the gate would have needed no extra node, but most operating points between decisions failed in gmin and source stepping. The trim uses switched ideal capacitors instead.

**A short precharge carried each decision into the next.** In the block bench's first version the clock was low for 0.5 ns. At ss the x nodes then started the next evaluation 7 mV apart (0.613 against 0.620 V), because they precharge through one fin each, and the decisions alternated over the whole 4 mV input ramp. With 2 ns low the ramp gives one clean step. The bench now precharges for 2 ns, and the lane's low phase is 40 ns.

**The 5-bit trim cannot hold the trimmed offset within one code.** The trim search keeps the last code at which out is high, so the offset left after it lies between zero and one local trim step. To reach the input pair's 2-sigma case (+30 and -30 mV on the two input devices, 60 mV) and the worst of 30 seeds (50 mV) at every corner with 31 steps, a step must be about 4.5 mV, while a calibration code is 2.6 mV at ss and 3.5 mV at tt. In the seed study (seeds 0 to 29 and the 2-sigma case, built cell) the worst trimmed offset was 4.31 mV (1.23 codes) at tt, 4.95 mV (1.90 codes) at ss and 4.60 mV (1.28 codes) at ff, with every sample inside the trim's reach. A step of 2.6 mV at ss would reach only about 40 mV. A sixth trim bit at the same reach would halve the step; it changes the cell's ports and the logic's trim search, and is not built.

**The integrating capacitors took four sizes before a 6-bit step sat under one replica code.** Bit 5 adds 32 units of the same switch, capacitor and wire. On the 4.5 fF integrating capacitors it gave a mean step of 3.3 mV at ss (nominal cell, bisection at codes 0, 31, 32 and 63), since the added units load both x nodes. With 8 fF the mean step at ss was 2.6 mV, and with 10 fF 2.31 mV, but the end steps (0 to 1, 62 to 63) were 2.56 and 2.53 mV, over the replica's 2.5 mV at ss. Halving the unit capacitor barely helps, because a unit's wire load (0.15 fF) and its switch and park drains weigh more than its 0.1 fF: 0.05 fF with 7 fF gave 2.50 mV against 2.60 mV for 0.1 fF with 8 fF. The cell keeps 0.1 fF units and takes 11 fF, which gives 2.06 to 2.44 mV a step at ss over -70 to +68 mV (`signoff sim signoff/blocks.toml cmp --corner ss`, schematic, nominal devices) and 2.17 mV at tt (`make params`). A decision 1 mV past the threshold now takes 754 ps at ss, against 1.1 ns to the bench's read. A smaller step would not reach far enough: the ss mismatch run trimmed at codes 5 to 52, about -59 to +44 mV.

**A 2.2 mV trim step keeps the offset left under a code, but not the orders under 2 codes.** With the 6-bit trim the offset left after the trim is at most 0.64 codes at tt, 0.96 at ss and 0.60 at ff (`signoff sim signoff/gilda.toml zcal` at each corner, commit 8417efd, schematic). It lies between zero and one step, and the two orders' thresholds sit twice that apart, up to 1.3 codes at tt and 1.9 codes at ss. Nearest codes of two thresholds more than a code apart can differ by 2, and the replica's uneven steps under mismatch (a code moved the node by 2.32 to 2.72 mV over the ss samples) can add one more. The orders' codes were up to 2 apart at tt (6 of 30 samples), 3 at ss (4 of 31) and 1 at ff. The offset measured in the trim's own phase and in both replicas' phases agreed within 0.4 mV, so the replicas' real input select and rint's load add little kickback. Orders always within one code would need an offset left under about half a code (1.2 mV at ss), which 6 bits cannot give over the reach the samples need.

**The largest-high trim left up to one trim step of offset.** The trim's SAR keeps the largest code that still reads high, so the offset left lies between zero and one trim step, whatever the step. The trim now ends like each replica order, with one more decision half a step up: after the SAR has found c, a half-weight element (th, cal_trim_half) moves the comparison to c + 1/2, and the trim becomes c + 1 when that still reads high. The offset left then lies within half a step either side of zero, over the same reach. The element switches between the integrating nodes like bit 0. We first gave it 0.05 fF, half a unit, but its one-fin switch and park device weigh as much as a unit's, and the step came out at 0.58 of a trim step at ss. With 0.025 fF it is 0.50 to 0.51 at ss, 0.54 to 0.56 at tt and 0.59 to 0.66 at ff (nominal cell, codes 31 and 32, schematic). At ss (`ZCAL_WORKERS=4 signoff sim signoff/gilda.toml zcal --corner ss`, commit 65d9a8d, schematic, 31 samples) the offset left is at most 1.36 mV, 0.54 codes, against 0.96 before, and the orders' codes are still up to 2 apart. The offset left is the worst of the trim's own phase and both replicas' phases, so it can pass half a step by the phases' kickback difference (0.4 mV before). At tt (the same command and commit, 30 samples) the offset left is at most 0.34 codes, against 0.64 before, and the orders' codes are up to 2 apart in 1 of 30 samples, against 6 before. At tt the orders also part one way whatever the sign of the offset left (Impedance calibration, Results), so the spread that is left is not the trim's residual. At ff (0d6a2ff) the offset left is at most 0.28 codes, against 0.60 before, and the orders' codes are up to 1 apart (0 of 30 samples at 2 or more).

## Crossed corners

**The predriver bench lost its operating point at -5 C.** `signoff sim signoff/crossed.toml predrv` (schematic, commit b06eeaf) stopped at ss_cold and ff_rc_high before its transient began. Gmin stepping, source stepping and the transient operating point all failed with every node at NaN. The locked ff corner stopped the same way, so the bench had never given ff figures. An operating point of the ss_cold deck at 25 C failed as well, and `rshunt=1e10` carried only the first of the three passes. The bench now starts as the dline and emph benches do: the four supplies ramp up from zero over 100 ps, the transient runs with `uic`, and the supply level is read as the largest value of vddpre, whose first point is now zero. The first UI window opens 570 ps in, long after the ramp. At tt (`signoff sim signoff/blocks.toml predrv --corner tt`) every figure is the earlier one within 0.004 ps, 0.04 fC and 0.001 mW, except tog's input load, which moved from 3.015 to 3.003 fF. At ff_hot and ss_rc_low the crossed runs repeat the earlier ones within 0.012 ps and 0.15 fC. The bench now gives figures at ff and at every crossed corner:

| corner | own P/N skew (ps) | with the inputs' (ps) | main/pulse skew (ps) | imbalance, emphasis on (fC) | imbalance, emphasis off (fC) |
|---|---|---|---|---|---|
| tt | 3.26 | 5.63 | -0.53 to -0.39 | 135.7 | 26.1 |
| ff | 2.46 | 4.35 | -0.48 to -0.38 | 72.8 | -60.7 |
| ss_cold | 3.84 | 6.67 | -0.55 to -0.37 | 111.4 | 72.5 |
| ff_hot | 3.42 | 5.77 | -0.56 to -0.45 | 131.8 | 16.2 |
| ss_rc_low | 4.82 | 8.03 | -0.64 to -0.50 | 105.5 | 79.0 |
| ff_rc_high | 2.47 | 4.37 | -0.47 to -0.36 | 75.1 | -57.0 |

**The emph bench's levels had not settled at ss_rc_low and ff_rc_high.** The bench prints no figures when a level moves by more than 1e-4 of its step over the last quarter of its hold. The deck picks its holds from the supply alone, and each loop state held 400 ps below 0.68 V and 250 ps elsewhere. That left 2.36e-4 at ss_rc_low and 2.61e-4 at ff_rc_high, and the margin was thin at every corner of the low supply (7.5e-5 at ss_cold, 8.3e-5 at ff_hot, 9.8e-5 at ss). At ss_rc_low the pads settled with a tail of about 100 ps, and why the tail is slower with the passives at 0.8 was not found. The supply cannot tell these corners apart (ss_rc_low and ff_hot share 0.665 V and 95 C), so the loop states now hold 800 ps below 0.68 V and 400 ps above 0.72 V, and tt keeps 250 ps. The open-pad holds are unchanged. Every crossed corner now meets the settling check and every row, with a largest drift of 1.8e-5 at ss_cold, 2.0e-5 at ff_hot, 4.6e-5 at ss_rc_low and 6.2e-5 at ff_rc_high.

At the locked corners we ran `signoff sim signoff/gilda.toml emph` with the old and the new deck in the same hour on the same machine:

| corner, deck | largest drift | rise max (%) | fall max (%) | rise zero (%) | fall zero (%) | rise step (%) | fall step (%) | static spread (mV) | analysis (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, old and new | 8.5e-5 | 46.641 | 46.624 | 0.0140 | 0.0097 | 3.1177 | 3.1182 | 0.0066 | 285, 283 |
| ss, old | 9.8e-5 | 46.617 | 46.610 | 0.0180 | 0.0032 | 3.1172 | 3.1174 | 0.0115 | 451 |
| ss, new | 3.8e-5 | 46.608 | 46.612 | 0.0004 | 0.0023 | 3.1170 | 3.1178 | 0.0115 | 669 |
| ff, old | 3.8e-5 | 46.652 | 46.641 | 0.0055 | 0.0046 | 3.1190 | 3.1182 | 0.0119 | 602 |
| ff, new | 2.5e-5 | 46.651 | 46.648 | 0.0001 | 0.0008 | 3.1205 | 3.1190 | 0.0119 | 734 |

At tt nothing changed, because its hold did not. At ss and ff the shares moved by 0.018 points at most. The code-0 shares are the difference of two levels that should be equal, so most of what they showed was the settling tail left at the end of the shorter hold, and they fell most (0.018 % to 0.0004 % at ss). Every other share moved by less than 0.01 points, against margins of at least 1.8 points to the rows, and no step went backwards. The longer holds cost a factor of 1.48 in analysis time at ss and 1.22 at ff. The slowest CI run seen, 1496 s at ff (ba20f4e), scales to about 1820 s, about half of the bench's 60 minutes.

**The calibration bench lost a comparator decision's operating point at -5 C.** At b06eeaf with the changes of that time, `signoff sim signoff/crossed.toml zcal` ran all 30 samples at ff_hot and ss_rc_low but stopped at ss_cold in sample 7 and at ff_rc_high in sample 3, at its 29th decision. In both the transient operating point of a decision failed at the net named node, which carries the replica's level to the comparator's input. The bench ran a failed decision again at a smaller step only when the failure was a time step too small, and the text it tested was the matched word "Error" alone, so the second run never started. We replayed the failing ff_rc_high decision by hand from its log. Issued again at 2 ps straight after the failure it ran through, and so did a run at 5 ps with `uic`, but a third run at 1 ps after the good 2 ps one failed again. The failure therefore follows the state that the previous run left, not the step. Since f20ecf5 the bench runs a decision again after any failure, and on that commit every crossed corner gives 30 samples. One decision at ss_cold and four at ff_rc_high needed a second run. The zout error is 2.35 % at ss_cold, 2.47 % at ff_hot, 3.80 % at ss_rc_low and 0.32 % at ff_rc_high, against 12 %, and the offset left after the trim is at most 1.64 codes (5.1 mV, ff_rc_high). A copy of the b06eeaf bench with the same retry gave the same figures at ss_cold and ff_rc_high.

**The lane's fits lose the serialiser's operating point at -5 C.** The lane at ss_cold and ff_rc_high stopped in the fits' timing run, where the transient operating point failed at xser.n_m0_d, before training, so those corners give no lane figures. At ff_hot and ss_rc_low the lane met every row that judges those corners: no errors in 381 bits, a ripple of 16.4 and 9.9 mV against 40 mV, and a model error of 2.8 % and 6.7 % against 20 %. The eye there was 4.25 mA by 0.83 UI and 4.18 mA by 0.82 UI. These four lane runs were made in a copy of the tree in which the fits still stated the comparator's offset and trim step instead of fitting them. Since f20ecf5 the fits' timing deck falls back to a supply ramp (below), and the lane has not been run at the crossed corners since.

**The levels fit still stopped at ss_cold.** With the timing deck's ramp fallback the lane at ss_cold (`signoff sim bench/studies/crossed.toml lane --corner ss_cold`, commit 86fdbe2, schematic) got past the timing run, and the driven levels now came through on the supply-ramp fallback, but the rout point of the steady low lost its operating point: source stepping failed, ngspice's default transient fallback stopped with a time step too small at xdrvp.xrise0.upleg6, the ac analysis had no operating point and the fits stopped on the error. The three rout points at full emphasis now run in the second level deck with the wake points, on the sparse solver with dynamic gmin steps, where they converged in 8.6 s on the same deck. With that (commit cf91e19) the lane ran at ss_cold with 0 errors in 381 bits, a 3.97 mA eye and 14.0 mV of ripple, and the other three crossings ran again at bf78592 (doc/crossed.md).

**Block aims were missed at the crossed corners, as at ss.** No row of the block benches was missed at any crossed corner. The predriver's own P/N skew lay between 2.47 ps (ff_rc_high) and 4.82 ps (ss_rc_low) against its 2 ps budget, and 2.46 ps at ff, from the level tapers' ratio of 2 (Predriver, second version). The serialiser's ser/serb skew was 2.22 ps at ss_cold against the 2 ps aim (2.18 ps at ss). At ss_rc_low the four phases' falling edges lay 2.9 to 3.3 ps from their ideal times and the rising edges 0.2 ps at most. That matches the duty error of the bench's kit BUFx4 sources, which ckbuf leaves at about 3 ps at ss (Clocks and serialiser).

**The timing fit lost its operating point at -5 C with rscale at 1.2.** At ss_cold and ff_rc_high the timing deck of the fits stopped before its transient with every node at NaN. The node that ngspice names, xser.n_m0_d, is only the first in its order. The deck goes straight to source stepping, and while the supplies are near a tenth of their value every device is deep in subthreshold at -5 C. There the Newton iteration of the step from 7.6 to 11.4 % diverges, because the OSDI BSIM-CMG model has no voltage limiting. A trace of the model's evaluations at ss_cold showed the inner nodes of the delay line's first chain going to 4 V, -840 V and then 1e18 V, where the model returned NaN. The same step fails at tt and ff too, but there ngspice's retry from the last good step recovers, and at ss (95 C) it does not fail at all. At the crossed corners the retry diverged as well, and the transient fallback at its default 100 ns step started from that state and failed. In this deck rscale reaches the operating point only through the delay line's 10 Mohm bleeds, so whether the retry recovers is chance: ss_cold runs through with rscale 0.8 and fails with 1.0. Gmin stepping, the sparse solver, 20, 50 or 100 fixed source steps, rshunt down to 1e8, gmin up to 1e-9, node damping and nodesets on the deck's own nets each failed at one crossed corner or both.

The deck now keeps source stepping first and gives the fallback a supply ramp of 200 ps and 1 ns of transient at 2 ps steps (`optran 0 0 1 2p 1n 200p`). At tt, ss and ff the stepping still succeeds, and `bench/fits.py --corner` gave the same parameter files and byte-identical timing and edges waveforms, and the timing run took the same iterations and time points. At ss_cold and ff_rc_high the fallback runs, and in ngspice runs of the decks (schematic) the unit-gate edges lie within 0.0014 ps (ss_cold) and 0.0045 ps (ff_rc_high) in the timing run, and within 0.013 ps in the edges run, of runs started from the exact operating point, which a Newton start from a nodeset on every net gives. The fallback costs 1500 to 2400 Newton iterations, about 4 to 7 s of CPU. At ff_rc_high the whole fit then ran through. At ss_cold the levels fit passed its 20 minutes, because 7 of its first 11 operating points failed source stepping and 6 of their transient fallbacks failed as well.

**The base-leg fault gave no figure to fail.** The planted fault that puts every unit's base pull-down resistor a decade low makes the calibration on the fitted model fail at every corner, as it should. In the CI run of f20ecf5 the model bench then stopped at the training bench's failed bring-up (STATUS 0x964, cal_fail) without printing idle_words_16g, and the fault check counts only a row that goes from pass to a measured fail, so the run ended SIGNOFF FAIL. The fault is out of the sign-off configuration until the model bench reports a lane that never leaves idle as a figure. Fix: the training and idle benches print bring_up = 0 for a failed bring-up or a time-out, the model bench then runs the idle bench on the reset bank, and the idle bench gives the window's length, 96 word clocks, so row idle_return_16g fails with a figure (model bench at tt on a patched copy of 519a03e) and the fault is back in the sign-off. Second failure: in the clean-clone CI of 2fa0195 the fault failed the row at tt (96 word clocks), but at ss the calibration still balanced at ncal 7 (23 word clocks), and at ff the fits' levels run on the patched copy passed its 20 minutes, so the bench gave no value there and the fault check did not count the fault as caught. The fault is out of the sign-off again until the levels fit converges on the slipped leg at ff.

**The levels fit stalled on the slipped leg at ff.** At ncal 0 with the slipped leg, fixed source steps failed at the steady-low state, and ngspice's transient fallback at its default 100 ns steps ran on for many minutes. Source steps of 40 and 100, dynamic source steps and a fallback of 10 ns at 1 ps all stalled there as well, and rshunt at 1e9 converged where 1e8 and 1e10 did not, which is chance. A fallback that ramps the supplies over 200 ps and runs 1 ns at 2 ps (as the timing deck's) gave the same levels as dynamic gmin steps to 1e-7 V, and the normal ff deck's figures did not move, since its driven states never reach the fallback. The ramp leaves the supply current far from its DC value (up to -0.17 A on a wake point), so it only serves the driven states. The wake points then failed next: the fits refused idd_main = -0.105 uA at ff. With the main group alone the pads sit at the rails and only leakage flows, fixed source steps fail at that point at ff even on the normal leg, and the transient fallback's 10 us left a charging residue of either sign (6.1 uA on the normal ff deck, 51 uA with a 100 ns fallback). The wake points now run in a deck of their own with dynamic gmin steps (0.46 uA on the normal ff deck). With KLU these still failed on the slipped leg at ss, at stage 0 or 1 depending on what ran before, and fell into the transient fallback for more than 14 minutes. On the default sparse solver they converged at every wake point tried (ff with the normal and the slipped leg, ss with the slipped leg), within 1e-4 of KLU's figures where both converged, and rshunt at 1e9 would have moved the keeper's level by 0.8 mV. Stage 1 equals stage 0 in these decks, since the dummy is not in them, so it is no longer run. On the normal tt fits every figure stayed within 1e-6 of the committed parameters. With both changes the model bench on the patched copy at ff (`signoff sim signoff/gilda.toml model --corner ff`, schematic) failed the calibration and gave idle_words_16g = 96, and at ss (the same command with the ramp fallback only) the calibration balanced at ncal 7 with 23 word clocks. The slip is now in the sign-off again. At ss the leg's switch alone (1.55 kohm at tt, more at ss) keeps the base leg inside the calibration range: with the resistor two decades low, code 0 still gave 303 uS at ss against the 322 uS of a unit in a 50 ohm side, so no slip of that resistor alone can leave the range at ss.

## Doubled wire

**The fits stopped at ss with 0.30 fF on every local net.** `signoff sim signoff/gilda.toml lane --corner ss -D wire=doubled` (schematic, commit c8238ed with the fits' side runs limited by FITS_WORKERS=1) ended in the model's fits with "cmp: the code-63 threshold lies 130 mV from code 32, at the edge of its window", so the lane gave no eye, ripple or energy figure at ss. The comparator fit searched fixed windows sized for the standard 0.15 fF load. It now widens a window by its own width on the side where the threshold lies, up to four times, and bisects the new part with the same number of steps, so the resolution stays at 39 uV for code 32 and 0.35 mV for the ends. A threshold still outside stops the fit with its last window. At tt and 0.15 fF no window widens, and `bench/fits.py --corner tt` wrote a file identical to model/params_tt.txt. With end windows of 20 to 50 mV in place of 40 to 130 mV, the fit at tt and 0.30 fF widened each end twice and found both thresholds within 0.08 mV of the plain run.

**At ss and 0.30 fF the fitted trim step depends on the decisions before it.** The fit reads a decision 0.7 ns after the clock rises, while the calibration bench reads 1.1 ns after it (DECISION_READ in bench/zcal.py). At ss with 0.30 fF of wire a decision at trim code 63 takes 0.55 to 0.75 ns after the clock even 35 to 165 mV past the threshold that a 1.1 ns read finds, and when the StrongARM has not regenerated by the read, the set-reset latch still holds the previous decision. The bisection then follows its own history. With end windows of 40 to 100, 40 to 130 and 40 to 220 mV the fit put code 63 at 97.1, 129.8 and 129.8 mV above code 32 and code 0 at 63.6, 85.2 and 130.2 mV below it, a trim step of 2.55, 3.41 and 4.13 mV (comparator fit alone, `bench/fits.py` setup at ss with `--wire doubled`, commit 94299ce). Each of these is "bracketed", because the decision at the window's edge agrees. With the read moved to 1.1 ns the three windows agreed within a step (84.5 and 88.0 mV, a step of 2.74 mV), and the tt fit at 0.15 fF kept its values exactly. The same short read shifts the ss fit at the standard load too: the code-32 threshold is -5.02 mV with the 0.7 ns read and -0.61 mV with 1.1 ns, about two trim steps. The study keeps the 0.7 ns read so that both loads' figures come from the fit that made the README's, and the lane at ss ran with the 3.41 mV step of the standard windows. On a copy of d443a6e with the 1.1 ns read, the model bench at ss (`signoff sim signoff/gilda.toml model --corner ss`, with and without `-D wire=doubled`) trained the README's codes at 0.15 fF (rise 11, fall 15, td 16, pcal 40, ncal 38) and the study's at 0.30 fF (14, 15, 12, 40, 38), with the trim at 32 where the 0.7 ns read gave 33 at 0.30 fF, and idle return and the 1e-12 width unchanged (23 word clocks, 0.80 and 0.81 UI). The read moves the fitted offset and step but no trained code there. The standard ss lane has not run with it, so the fit keeps 0.7 ns (signoff/pending, cmp_fit_read).

**The zcal bench stopped at ff with 0.30 fF.** `signoff sim signoff/gilda.toml zcal --corner ff -D wire=doubled` (schematic, commit d443a6e, ZCAL_WORKERS=2) stopped after 206 s with "the decide deck failed at 'tran 1p 1.2e-09 0 1p'", so zout at ff has no 0.30 fF figure. Mismatch sample 4 had finished its calibration, and in the search for the comparator offset left after the trim (node tied to vref, swap low, inn 0.62 mV from vref, the sixth decision of that search) the operating point failed at the 5, 2 and 1 ps steps, through gmin stepping, source stepping and the transient start, naming node vref. A second run of the same command stopped at the same decision. A replay of the sample's ngspice commands with `reset` before that transient ran through, and so did a copy of the bench that fell back to a reset (30 samples, 3.43 %), but ngspice's `reset` drops every `alter` (a source altered from 1 to 2 V reads 1 V again after a reset, ngspice 45), so both ran the decision on the deck's own source values and showed nothing. A fallback that resets the session and sends every source value and both stop conditions again before one more 5 ps transient (commit 533fa69, `python3 bench/wire_study.py --only zcal_ff`) failed at the same decision with the same operating point, naming vref. So the kept state of the decision before is not the cause, and that fallback was taken out again. A replay of the same commands showed that the plain Newton start leaves gmin stepping stuck, and with `optran 1 1 1 1p 2n 100p`, which skips that start, dynamic gmin stepping found the point and the decision settled high. The bench now sets it for the rest of a sample once every step of a decision has failed (commit b7b0c1a), so a decision that converges is never touched, and it prints samples_without_newton_start. With it the same command (`python3 bench/wire_study.py --only zcal_ff`) ran all 30 samples: zout_error_pct 3.43 % against 3.45 % at 0.15 fF, 0 calibration failures, the two orders 1 code apart and 0.34 codes of offset left, with one sample on the setting (1516 CPU s). The standard bench at tt on two samples gave the figures it gave before, with no sample on the setting.

**The doubled load leaves every measured row met.** The other 14 runs of `make doubled-wire` completed (doc/wire_load.md). The rows nearest their limits at 0.30 fF are the model's error at ss, 18.3 % against 20 % (12.0 % at 0.15 fF), the ripple at ff, 22.4 mV against the 25 mV stretch row (21.8 mV), and the delay line at ss, 14.3 ps at code 0 against 16 ps (13.0 ps) with a largest step of 3.31 ps against 4 ps (2.49 ps). At ss the transistor eye falls from 3.82 to 3.50 mA and the model's only from 4.28 to 4.14 mA, with rise 14 and td 12 trained in place of 11 and 16, so the model misses part of what the load does to the lane. Where that part goes is not found yet. The tt energy rises from 0.596 to 0.601 pJ/b, past the 0.6 pJ/b aimed at and far under the 0.9 pJ/b row.

## Layout flow of the logic

**report_power crashed the stock flow.** The first run of `flow/run.sh` (ORFS on asap7, slow and fast corners) stopped with a segmentation fault inside `report_power` in the metrics report after global route, and again in the final report. The configuration sets SKIP_REPORT_METRICS, so global route and detailed route run through. The final report stage still stops on the same crash, so the figures are taken from our own timing script on 6_final.odb, one corner at a time (flow/corner_sta.tcl). `sta::max_fanout_violation_count` crashes that script too and is left out for now. Since then the final report stage runs through as well with SKIP_REPORT_METRICS, and the flow writes its final GDS, but it reports no power figures.

**The routed logic misses setup at the slow corner.** The first run (commit 3a1b2fe with the wclk clock put on the wrong pins, so the flow repaired against a broken word clock) routed with 0 DRC violations and 0 slew and capacitance violations. Read back one corner at a time with the corrected constraints, the worst setup slack is -183 ps at slow (serialiser.rest D pins on ckw, and -110 ps of recovery on their reset from ckw_rst_n) and +173 ps at fast, and the worst hold slack is +36 ps at slow and +13 ps at fast. The reset net to the serialiser carries a chain of hold buffers (hold980 onwards, over 400 ps) that the flow inserted while the word clock was wrong. A rerun with the corrected word clock was started but had not finished when this note was written.

**The ripple at ff_rc_high is over the 25 mV stretch row (three attempts).** The lane at ff with the passives at +20 % gave 25.4 mV in the crossed run of bf78592. Each attempt ran `signoff sim bench/studies/crossed.toml lane --corner ff_rc_high` on a copy of ee08d36 with one change to the lane's defaults (schematic, 0 errors in each). A dummy at 0.95 gave 22.7 mV at 0.739 pJ/b, and one at 1.0 gave 20.0 mV at 0.748 pJ/b. Both meet the row here, but at tt a dummy at 0.95 already costs 0.602 pJ/b, over the 0.6 pJ/b aimed at, so the design keeps 0.9. A decap of 48 pF direct and 2 pF damped gave 27.2 mV, worse than the 40 and 10 pF split, because the damped branch is what holds down the bondwire resonance.

**The wclk-domain flops' reset removal fails hold (third run).** With the serialiser's two-cycle load given as a multicycle path from wclk to ckw (commit 239bd02, `bash flow/run.sh` with 4 cores, about 9 minutes), the routed logic met setup at both corners (+10.8 ps at slow, +272.4 ps at fast, read back one corner at a time by flow/corner_sta.tcl on 6_final.odb with its SPEF), with 0 routing violations after detailed route, 0 slew and 0 capacitance violations and 7,334 instances. Hold missed by 108.9 ps at slow and 51.3 ps at fast. The worst endpoint is the reset pin of control.tx_word[10], a wclk flop reset by ckw_rst_n from the ckw domain, so it is a removal check between ckw and the divided wclk. The next attempt is to release the wclk domain's reset through its own synchroniser on wclk, so that the removal check stays within one clock. A synchroniser on wclk cleared from ckw_rst_n would keep the same ckw-to-wclk check on its own clear pins, so the fix (commit 31fcc90) clears it from por_n, which is already a false path. The fourth run (`signoff sim signoff/gilda.toml flow`, commit 05b819a, 3 cores, 364 s) met hold by 42.6 ps at slow and 16.4 ps at fast, with removal at 71.0 and 30.7 ps and recovery at 242.1 and 385.0 ps, and met setup by 48.2 ps at slow ([Layout of the logic](flow.md)).

**The reset test found the wclk domain unknown after the reset fix.** With the wclk synchroniser cleared from por_n, the Icarus reset test gave 9 unknown outputs (en, on_main, on_rise, on_fall, on_dummy, td, rise, fall, word_taken), because por_n was low from time 0 with no edge, and the simulator clears a flop with an asynchronous clear only on the clear's edge, so wclk_rst_n went from x to 1. In silicon the clear acts on its level. The test now starts por_n unknown and asserts it at 1 ps, and finds 0 unknown outputs.

**The flow's hold repair has nothing to repair.** A planted loss of the hold repair (the post-tree repair on setup alone and no repair after global route) routed with a hold slack of 16.5 ps at fast against 16.4 ps with the repair, because neither repair finds a hold violation in this logic (RSZ-0033 in both logs of the run of 05b819a). The fault is not caught by row flow_hold and stays in the sign-off as an open item. A second layout fault, the wclk domain's reset from ckw_rst_n again, misses removal by 118.8 ps and is caught.

**The fanout count crashes the timer.** `sta::max_fanout_violation_count` crashes this OpenROAD, so `flow/corner_sta.tcl` counts each signal net's input pins and output ports against the limit in the constraints (32, worst net 32 in the run of 05b819a). The kit's Liberty sets no fanout limit, so the limit is ours.

## CI time

**Four time-outs were under twice the time of a busier CI run.** The clean-clone CI of 6e66df6 took 72 minutes against 37 for that of 3f3f9b7, with the same analog and model figures, and every bench ran slower beside the others (a load average of 7 to 10 on 8 cores). The lane took up to 2956 s of wall time against its 80 minutes, zcal 4421 CPU s against 80 minutes, dline 1009 s of ngspice analysis time against 30 minutes and the flow 1281 CPU s against 30 minutes. None timed out, but each was under the factor of two by which machines of this kind differ. What made the run slower was not traced. The time-outs are now 120, 150, 40 and 45 minutes, each at least twice the longest time seen, and every bench's entry in `signoff/gilda.toml` names the run its time comes from.
