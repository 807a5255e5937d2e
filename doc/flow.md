# Layout of the logic

The logic (`gilda_logic` and the modules below it, `rtl/files.f`) is placed and routed by the kit's
stock OpenROAD flow on asap7, with our configuration in `flow/config.mk` and our constraints in
`flow/constraint.sdc`. `flow/run.sh RUN_FOLDER` runs it from synthesis to the final GDS, with every
output under the run folder and FLOW_CORES cores (3 unless set). Synthesis maps to the slow corner,
and the flow repairs and reports at the slow and the fast corner together. The sign-off timing
then reads the routed database with its extracted SPEF at one corner at a time, the kit's slow
Liberty alone and then its fast Liberty alone (`flow/corner_sta.tcl`), because a session with both
corners loaded mixes a generated clock's latency between them.

![Routed logic](routed_logic.png)

The picture is the routed block from the flow bench in the clean-clone CI run of commit 3f3f9b7
(cells and every routing layer), drawn by `bench/plot_layout.py` with the flow's KLayout module from
the run's 6_final.gds. `make flow` runs the bench and copies the picture here.

## Clocks and constraints

Times are in ps and loads in fF, and every check carries a 5 % derate (early 0.95, late 1.05).

| clock or port | constraint | why |
|---|---|---|
| ckw | 500 ps | the serialiser's clock, 2 GHz from div2 |
| wclk | ckw divided by four, inverted, on the QN pin of ckw_phase bit 1 | wclk is made inside the logic, so its paths to ckw are timed as synchronous paths |
| pclk | 5000 ps, asynchronous to ckw and wclk | only its synchronisers cross |
| d[7:0] | stable from 30 ps before to 20 ps after each ckw rise | ck2 leaves div2 level with ckw, and lm21 needs at most 16.3 ps of set-up (ss) and -4.2 ps of hold (ff) at ck2's rise (bench lm21, [The window of d](half_rate.md#the-window-of-d)) |
| word, txidle, word_taken, lane pins | 400 ps of the 2000 ps word clock outside the block | |
| APB and calibration pins | 1000 ps of the pclk period outside the block | |
| por_n | false path | retimed on ckw and on wclk before use |
| wclk to ckw | two ckw cycles for setup | the serialiser loads the word two ckw cycles after the edge that raises wclk |
| every net | fanout at most 32 | the kit's Liberty sets no limit |

The flow builds the clock tree without repair, because the generated clock's latency is not known
before the tree exists. Its post-tree step (`flow/post_cts.tcl`) sources the constraints again with
the tree in place and repairs setup and hold, with 10 ps of hold margin.

## Resets

Each clock domain leaves reset through a synchroniser of its own. por_n clears ckw_rst_n's two flops
on ckw, and ckw_rst_n clears the ckw domain, ckw_phase among it. wclk is ckw_phase bit 1, so it
stays low until two ckw cycles after ckw_rst_n is released. The wclk domain takes its reset from a
second synchroniser, clocked by wclk and cleared from por_n, so the only recovery and removal checks
left on it are from wclk to wclk. presetn resets the pclk domain.

An earlier version released the wclk flops from ckw_rst_n directly. STA then checked their removal
against a wclk edge at the moment of the release, an edge that ckw_phase's own reset rules out, and
the routed logic missed hold by 108.9 ps at slow (Design failures, Layout flow of the logic). A
synchroniser on wclk cleared from ckw_rst_n would have kept the same check on its own clear pins, so
the wclk synchroniser is cleared from por_n, which is already a false path. The logic bench checks
that wclk does not rise within two ckw cycles of ckw_rst_n's release and that the wclk domain is
released on the second wclk rise (test reset_release).

## The flow bench

`signoff/gilda.toml` runs `bench/flow.py` once (bench `flow`, no corners). It runs `flow/run.sh` on a
fresh folder under the bench's run folder, reads the route's violation count from the detailed
route's log and checks it against the markers of its report, and runs the timing script at each
corner. It prints every check kind's worst slack at each corner, the worst of the two corners for
setup (recovery and output checks among them) and for hold (removal and output checks among them),
the d window's own slacks, and the slew, capacitance and fanout violations. The bench fails when the
flow fails, when a count or slack is missing or cannot be read, when recovery or removal is not
timed at all, or when its walk over the endpoints and the timer's own worst slack disagree.

Results of the flow bench in the clean-clone CI run of commit 3f3f9b7 (routed layout with its
extracted SPEF, timed with the kit's Liberty). The first run of the bench
(`signoff sim signoff/gilda.toml flow`, commit 05b819a) gave the same figures.

| figure (row and limit) | slow | fast |
|---|---|---|
| setup slack, worst of setup, recovery and output checks (flow_setup, at least 0) | 48.2 ps | 316.4 ps |
| hold slack, worst of hold, removal and output checks (flow_hold, at least 0) | 42.6 ps | 16.4 ps |
| recovery slack | 242.1 ps | 385.0 ps |
| removal slack | 71.0 ps | 30.7 ps |
| d window, set-up side and hold side | 257.0, 154.5 ps | 367.8, 66.6 ps |
| slew and capacitance violations | 0, 0 | 0, 0 |
| fanout violations (worst net 32 pins, limit 32) (flow_electrical, at most 0, with slew and capacitance) | 0 | 0 |
| route violations after detailed route (flow_drc, at most 0) | 0 | |
| instances | 7,186 | |

The flow took 377 s of wall time on 3 cores and the bench 679 CPU s, beside the other benches of
the sign-off.

The two reset synchronisers were then written as instances of gilda_sync, the logic's own
two-flop synchroniser, with the same flops and clears (commit 09e6505). Synthesis names them
differently, so placement moved: `signoff sim signoff/gilda.toml flow` on that commit gave setup
40.2 ps at slow, hold 15.9 ps at fast, recovery 233.0 ps and removal 32.9 ps, with 0 route and 0
electrical violations over 7,355 instances (638 CPU s). On patched copies of the same commit
(`bench/flow.py`), the wclk reset from ckw_rst_n missed removal by 113.9 ps, and the flow without
its hold repair met hold by the same 15.9 ps. The next clean-clone CI gives its own figures.

## Planted faults

Two faults are planted against row flow_hold. `tests/faults/wclk_reset_from_ckw.patch` gives lane
control its reset from ckw_rst_n again. Its routed logic misses removal by 118.8 ps at slow and
61.3 ps at fast, so flow_hold fails (run of `bench/flow.py` on a patched copy of 05b819a).

`tests/faults/flow_hold_repair_lost.patch` takes the hold repair out of the flow: the post-tree step
repairs setup alone and the repair after global route is skipped. It is not caught. Neither repair
finds a hold violation in this logic (RSZ-0033 in the tree and the global route logs of the run
above), and the patched copy routed with a hold slack of 16.5 ps at fast against 16.4 ps, and a
setup slack of 25.0 ps at slow against 48.2 ps (run of `bench/flow.py` on a patched copy of 05b819a).
The fault stays in as an open item (`signoff/pending`), because no path in this logic needs the
hold repair that it removes. The clean-clone CI run of 3f3f9b7 planted both again with the same
outcome: a hold slack of -118.8 ps (removal) with the wclk reset from ckw_rst_n, and 16.5 ps at
fast without the hold repair.

## Where the stock flow needs help

`report_power` crashes this OpenROAD inside the flow's metrics reports, so the configuration sets
SKIP_REPORT_METRICS and the flow runs to its final GDS without them. The flow's power figures are
therefore not reported. `sta::max_fanout_violation_count` crashes as well, so the timing script
counts fanout itself: for every signal net, its input pins and output ports against the limit the
constraints set (Design failures, Layout flow of the logic).
