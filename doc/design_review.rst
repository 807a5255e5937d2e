Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and worked concrete
cases through it. A second reading of the plan and the specification added cases S1 to S4. Each row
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
       every UI draws about the same charge. The 50 pF decap is split into 30 pF direct and 20 pF
       behind 14 ohm.
     - Lane at tt with every emphasis code on: 16.5 mV. With the dummy disconnected (tog held low in
       a copy of the lane): 27.1 mV. With the whole decap direct (49 pF and 1 pF) the power-on ramp
       left the supply loop ringing between 0.49 and 0.96 V at 4 ns and the run stopped at 5.0 ns, so
       the damped part is what settles the supply. The ripple row is judged at every corner in CI
       (README). The split has not been swept at ff.
   * - R2
     - Rprec returns to ground, so in the pull-down step the replica and Rprec both go to ground, rcal
       sits at 0 V for every code and ncal ends on a rail (-19 % or +29 % impedance).
     - serious
     - Calibration as DDR ZQ calibration does it: pcal against Rprec, then replica B (a pull-up at the
       found pcal against pull-down legs) against vref for ncal.
     - Not built yet. The replica, comparator, vref and zcal loop are open items in
       ``signoff/pending``; until then pcal and ncal come from ``bench/blocks/zout.sp`` at each corner.
   * - R3
     - The comparator's offset (about 8 codes sigma at ss) clips one input order at a rail, so the
       swap average is 7 codes off, +12 % from this term alone.
     - serious
     - Offset trim with both inputs on vref before the SAR; 6-bit cal legs over 0.5 to 1.75 times
       the nominal conductance; the SAR returns the nearest code; a rail code fails the calibration.
     - The unit's legs are built: ``bench/blocks/zout.sp`` finds 50 ohm at codes 25/25 (tt), 40/38
       (ss) and 14/15 (ff), none at a rail, in steps of 1.6 to 2.5 %. The comparator, trim and the
       2-sigma case at ss are not built yet (``signoff/pending``).
   * - R4
     - wclk came after the idle gate, so in idle the sequencer lost its clock and the lane never woke.
       An asynchronous gate could also send a runt pulse into div2.
     - serious
     - div2, ckw and wclk never stop. div2's reset comes from power-on through two flops on k0, so
       ck2 first rises on the third k0 rising edge after por falls. Idle gates only the lm21 clocks
       and the mux41 phases (en).
     - The lane starts div2 from power-on at every corner with no initial condition on its nodes,
       and the bench changes d on the falling edges of ck2 that this start predicts; the lane is
       error-free at tt, ss and ff (README). The sequencer is not built yet.
   * - R5
     - With Rprec open every decision says "too strong", pcal ends at 0 with no time-out, and the
       lane sends traffic at 64.7 ohm with no flag.
     - major
     - A rail code in either order, or two orders further apart than the trim allows, fails the
       calibration; it is retried once, then the lane stays out of traffic and reports it.
     - Not built yet: the logic bench's case of a calibration that cannot succeed is an open item.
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
       of ck2 until 20 ps after it, at the lane's pins, which covers lm21's set-up (16 ps at tt, 26 ps
       at ss, 12 ps at ff) and hold (at or below 0). The flow will
       constrain the outputs to it at both corners, and the lane bench will run at both ends.
     - Not built yet: an open item (``serialiser_timing``). Today the bench changes d on the falling
       edges of ck2, the middle of the window.
   * - S2
     - The wake budget counts no pclk latency. At a 100 MHz pclk a request waits up to two pclk
       periods (10 word clocks), so 24 becomes 34 word clocks against 32.
     - major
     - Idle, wake and traffic control will run on wclk, which never stops; only configuration and
       calibration stay on pclk. The wake time is counted from the request, with the bench at the
       slowest allowed pclk.
     - Not built yet: an open item (``wake_control_clock``) in ``signoff/pending``.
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
     - Not built yet: an open item (``wake_filler``) in ``signoff/pending``.
