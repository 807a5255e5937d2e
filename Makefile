# Gilda: unit tests, sign-off, and the runs behind the plots and the committed parameters
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gilda.toml

.PHONY: deps test unit signoff lane model logic reset flow params training behavioural fallscan optics blocks sweep crossed zcal doubled-wire half-rate window budget

# The budget runs on the report that the sign-off has just written and fails on any missing figure.
# Its tables go to the build folder, so a CI run leaves doc/budget.md as committed.
test: deps unit signoff
	$(PYTHON) budget/budget.py --report build/signoff/gilda/report.json \
	  --run "sign-off run of $$(git rev-parse --short HEAD) (make test)" --out build/budget.md

# tools and Python packages a fresh machine lacks
deps:
	bash bench/deps.sh

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# transistor lane at tt through signoff (fits, training on the model, lane, model on the same bits)
lane: deps
	$(SIGNOFF) sim $(CONFIG) lane --corner tt
	cp build/signoff/gilda.sim.lane/spec/lane/tt/eye.png plots/eye_tt.png

# model bench at tt: fits, training, idle return and the 1e-12 eye
model: deps
	$(SIGNOFF) sim $(CONFIG) model --corner tt

logic:
	$(SIGNOFF) sim $(CONFIG) logic

# the calibration on transistors over the mismatch run at each corner, and its margin plot
zcal: deps
	mkdir -p build/zcal
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim $(CONFIG) zcal --corner $$corner || exit 1; \
	  cp build/signoff/gilda.sim.zcal/spec/zcal/$$corner/samples.csv build/zcal/$$corner.csv || exit 1; \
	done
	$(PYTHON) bench/plot_zcal.py --table tt=build/zcal/tt.csv --table ss=build/zcal/ss.csv \
	  --table ff=build/zcal/ff.csv --run "make zcal at $$(git rev-parse --short HEAD)" --out plots/zout_margin.png

reset:
	$(SIGNOFF) sim $(CONFIG) reset

# the logic through the stock flow and its timing at the slow and fast corners, and the picture
flow: deps
	$(SIGNOFF) sim $(CONFIG) flow
	cp build/signoff/gilda.sim.flow/spec/flow/tt/routed_logic.png doc/routed_logic.png

# the doubled-wire study: the analog benches at tt, ss and ff with 0.30 fF on every local net, one run
# each and at most four cores at a time, outside CI; the table goes to doc/wire_load.md
doubled-wire: deps
	$(PYTHON) bench/wire_study.py --results build/signoff/doubled --signoff $(SIGNOFF) --cores 4
	$(PYTHON) bench/wire_table.py --results build/signoff/doubled --out doc/wire_load.md --plot plots/wire_margin.png

# block benches of bench/blocks at tt, outside the sign-off
blocks:
	$(SIGNOFF) sim bench/studies/blocks.toml predrv --corner tt
	$(SIGNOFF) sim bench/studies/blocks.toml serializer --corner tt
	$(SIGNOFF) sim bench/studies/blocks.toml zout --corner tt
	$(SIGNOFF) sim bench/studies/blocks.toml cmp --corner tt

# the shortest block benches, the calibration and the lane at the crossed corners, two runs at a time
# and about three hours in all; the table goes to doc/crossed.md
crossed:
	$(PYTHON) bench/crossed.py run --results build/crossed --signoff $(SIGNOFF)
	$(PYTHON) bench/crossed.py table --results build/crossed --out doc/crossed.md

# typical model parameters for the logic bench, generated from the schematic at tt
params:
	$(PYTHON) bench/fits.py --corner tt --folder build/fits/tt --out model/params_tt.txt

# training traces of both banks at tt on the committed parameters
training:
	$(PYTHON) bench/model.py --corner tt --params model/params_tt.txt --train-only --folder build/training/tt
	cp build/training/tt/training.png plots/training_tt.png
	cp build/training/tt/training_8g.png plots/training_8g_tt.png

# behavioural lane at tt
behavioural:
	$(PYTHON) bench/lane.py --behavioural --corner tt --folder build/behavioural/tt --plot build/behavioural/tt/eye.png

# fall-code scan of the behavioural lane at ss
fallscan:
	$(PYTHON) bench/fallscan.py --corner ss --folder build/fallscan --plot plots/fallscan_ss.png

optics:
	$(PYTHON) bench/plot_optics.py

# design sweeps of the transistor lane outside signoff: SWEEP=decap (split and damping at ff) or
# SWEEP=dummy (dummy size at tt, ss and ff); SWEEP_OPTIONS passes more, for example --workers 4
SWEEP ?= decap
SWEEP_OPTIONS ?=
sweep: deps
	$(PYTHON) bench/sweep.py --set $(SWEEP) --folder build/sweep/$(SWEEP) --out build/sweep/$(SWEEP).md $(SWEEP_OPTIONS)

# the lane at 8 Gb/s at tt, ss and ff, and the 16 Gb/s lane with d at the late end of its window at ss,
# at the early end at ff and at both ends at tt; the results are recorded by hand in doc/half_rate.md
half-rate: deps
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim bench/studies/half_rate.toml half_rate --corner $$corner --out build/signoff/half_rate_$$corner || exit 1; \
	done

window: deps
	$(SIGNOFF) sim bench/studies/window.toml window_late --corner ss --out build/signoff/window_late_ss
	$(SIGNOFF) sim bench/studies/window.toml window_early --corner ff --out build/signoff/window_early_ff
	$(SIGNOFF) sim bench/studies/window.toml window_early --corner tt --out build/signoff/window_early
	$(SIGNOFF) sim bench/studies/window.toml window_late --corner tt --out build/signoff/window_late

# link and power budget from a sign-off report, for example REPORT=build/signoff/gilda/report.json
REPORT ?= build/signoff/gilda/report.json
RUN ?= run of $(REPORT)
budget:
	$(PYTHON) budget/budget.py --report $(REPORT) --run "$(RUN)" --out doc/budget.md

# the datasheet from a sign-off report, the commit the run was made at and the checkout's documents,
# for example REPORT=build/signoff/gilda/report.json COMMIT=382ce28 RUN="clean-clone CI"
COMMIT ?=
.PHONY: datasheet
datasheet:
	$(PYTHON) bench/datasheet.py --report $(REPORT) --commit "$(COMMIT)" --run "$(RUN)" --out doc/datasheet.md
