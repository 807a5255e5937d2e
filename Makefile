# Gilda: unit tests, sign-off, and the lane runs behind the plots
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gilda.toml

.PHONY: test unit signoff lane behavioural fallscan optics kitcells

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# transistor lane at tt through signoff, with its eye plot
lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt
	cp build/signoff/gilda/spec/lane/tt/eye.png plots/eye_tt.png

# behavioural lane at tt
behavioural:
	$(PYTHON) bench/lane.py --behavioural --corner tt --folder build/behavioural/tt --plot build/behavioural/tt/eye.png

# fall-code scan of the behavioural lane at ss
fallscan:
	$(PYTHON) bench/fallscan.py --corner ss --folder build/fallscan --plot plots/fallscan_ss.png

optics:
	$(PYTHON) bench/plot_optics.py

# kit cells for the block benches in bench/blocks, renamed for the OSDI FinFET models
kitcells:
	mkdir -p build
	$(PYTHON) bench/kitcells.py INVx2_ASAP7_75t_R BUFx4_ASAP7_75t_R --output build/kitcells.spice
