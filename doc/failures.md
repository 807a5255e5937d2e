# Design failures

Each entry is a failure met while building the lane, with its cause and the fix that went in.

## Lane and bench

**The lane's DC operating point did not converge.** With every block on transistors, gmin stepping and source stepping both failed at tt, with or without the optics, and with `rshunt=1e10`. The TSPC flops and latches leave dynamic nodes floating in one clock state, and the loop of a bistable latch has no unique DC solution. The lane now starts from zero with `uic`: the supply ramps up over 0.4 ns, the bias inductors and the optical states start at the 5 mA bias point, and the coupling capacitors start at their mean charge through `.ic`. The power-on reset and the 127 settling bits bring the lane to its running state before any bit is compared.

**The lane stopped at ff with a time step too small.** At FF, 0.735 V and -5 C, with a 2 ps largest step, ngspice gave up within the first 0.7 to 2.6 ns with its trouble at a supply bondwire node, whichever way the supply started (a 0.4 ns or 2 ns ramp, or a precharged decap), with gear integration, looser tolerances, a larger gmin or rshunt. The same deck at 25 C, or with the bondwire inductors taken out, ran through. The fast cold devices switch the 2 nH supply loop harder than a 2 ps step can follow. The lane runs with a 1 ps largest step at ff, which costs about twice the CPU time; tt and ss keep 2 ps.

**A gate capacitor in div2 made the matrix singular.** div2 balanced the load on k180 with transistors whose drain, source and bulk were all on one rail. The model's inner drain and source nodes then had no path, ngspice warned of a singular matrix at them, and the lane's run stopped. The load is now a dummy inverter of the same fins, driving its own wire load.

**The behavioural divider did not divide.** The first behavioural flop was two track-and-hold latches on complementary clocks, both transparent above half the supply. Around each edge both latches were open for a few picoseconds, so the toggle flop raced and its master held 0.3 to 0.4 V instead of a logic level. Each latch now opens only above 80 % of the supply, so the two never overlap.

**The behavioural latches made the operating point singular.** A latch's store node had no DC path while its clock was low. A 1 Gohm leak to vss gives it one without affecting a 2 fF store over a lane run.

**Kit standard cells do not run from the PDK's netlist as they are.** The file names the FinFETs M and gives them W, while ngspice's OSDI models need names starting with N. Under signoff the kit cells come renamed through `$SIGNOFF_NETLIST`; the behavioural lane writes its own copy with `bench/kitcells.py`.

**The bias was lost at the start of a run.** With a plain inductor from the cathode to ground and an `.ic` on the cathode, the operating point started with no current in that inductor, so the junction saw 0.94 mA instead of 2.59 mA in a test. The junction resistor now returns through a 0 V source, and the bias inductors start at 5 mA.

**The optical model's first Newton step failed.** From zero, the log-photon state took a step to about -3400 and the operating point failed. The model carries a `.nodeset` near the 5 mA bias, and an initial condition at the same point for `uic` runs.

## Clocks and serialiser

**The first mux41 was slow and pattern dependent.** Its branches were three-high clocked inverters. The internal node took 35 ps edges, stale charge in idle branch stacks moved an edge by 5 ps, and ser had 18 ps edges, 3.2 ps of duty-cycle distortion and 4.7 ps of skew to serb. The window decoders are now shared, so each branch is two high with its data device next to the output node, and ser and serb have two output inverters and a cross-coupled pair.

**Newton stalled on the kit's extracted cells.** In the serialiser bench the kit's BUFx4 and INVx2 netlists, with their extracted parasitics, took about 13 iterations a time point. That bench sets `vntol=1e-5 abstol=1e-10`, which brings it to about 3. The lane deck does not need it: there the same options gave no speed-up at tt.

**The cross-coupled pair fought in idle.** With en low both outputs were parked high and the pair drew static current at about 0.65 V. Its pull-downs now go through a foot switched by en.

**The clock source's duty error became data duty-cycle distortion.** The kit BUFx4 sources have 2.4 ps (tt) to 5.5 ps (ss) of duty error, which gave 2.7 ps of DCD on ser. ckbuf's stages were re-ratioed, leaving about 3 ps at ss.

## Predriver

**A three-stage taper was too slow.** From 1 fF into the 80 fF main load it gave 19 ps edges, and the undersized NAND stacks kept the side-P pulses off the rails. Every path is now one gate and three inverters from the complementary inputs.

**Regular-threshold tapers lost the short pulses.** With rvt devices a 16 ps pulse reached only 30 to 60 % of the swing at the unit gates at tt. The tapers use lvt devices. A 16 ps pulse still does not survive at ss, so the lane's td codes keep the pulse at about 25 ps there.

**One-unit groups drifted against the main path.** A taper sized for one unit is mostly wire load and drifted 2.2 to 2.8 ps across corners. The one-unit groups use the two-unit taper and one unit of dummy gate load.

**Dummy gates with shorted channels broke the operating point.** As in div2, gate loads with drain, source and bulk on one node made the matrix singular at ff. The dummy is a pair of inverter-wired loads and a capacitor.

**The predriver bench started its big stages in crowbar.** Its stimulus bits started at mid-supply and the run stopped with a time step too small. They start at 0 V now. The same bench also had a digital node named like the analog tog net, which held tog stuck, and compared strings in ngspice control code, which does not work, so edge directions were wrong. Both were rewritten.

## Measurement code

**A test tolerance hid a factor of two.** `pytest.approx` has a default absolute tolerance of 1e-12, larger than a per-bit energy in joules, so a planted factor-of-2 error in the energy code passed. The energy tests pass `abs=0`.

## Delay line and edge

**Floating switched capacitors broke the DC operating point.** With several load capacitors switched off, their nets floated and the operating point gave NaN. Each bit net has a 10 Mohm bleed to ground.

**Nmos-only load switches made rising and falling edges unequal.** An nmos passes a rising node only up to about vdd less its threshold, so the two edge directions saw different loads and rp and rpb differed by up to 19 ps. The switches are transmission gates.

**A switch between the capacitor and ground added delay.** With the switch on the ground side the floating plate clamped when off and added about 10 ps to the shortest pulse. The switch sits on the signal side.

**Wire load broke the binary weights.** The 0.15 fF on each bit net made the code 15 to 16 step go backwards at tt. Each drawn capacitor is its binary weight less the wire load, with units large enough that a doubled wire load stays monotonic.

**The shortest pulse was too long.** With a three-inverter chain the code-0 pulse was 21.5 ps at tt, against at most 16 ps. edge now takes ser and serb through one inverter before its gates, which removes one stage of the line's fixed delay. Two inverters there removed the code-0 pulse entirely.

**Main and pulse edges were skewed.** Gate sizing gave up to 4.4 ps of skew and unequal rp and rpb widths. The pulse-ending input of each NAND and NOR is sized on its own.

## Driver

**The operating point failed at ff.** The middle node of a disabled cal leg sits between two off devices and floats. The impedance bench uses `rshunt=1e10`, which moves the impedance by less than 0.001 ohm.

**Two separate operating points gave a false impedance slope.** Taking the slope from two `op` runs gave up to 0.4 ohm of error (0.66 LSB of false DNL). The bench takes the slope from one `.dc` sweep.

**The idle keeper parked the pad off centre.** With 1-fin devices and 5.6k/7.9k resistors the idle pad sat at 0.327 V at tt. The keeper is a 4-fin pmos and a 3-fin nmos with 10k each, within 2.1 mV of VDD/2 at every corner.

**The supply split first tried for the decap was worse.** A large damped part near 6 ohm let each UI's own charge dip dominate. The default split is 30 pF direct and 20 pF behind 14 ohm, to be swept at ff on the lane.
