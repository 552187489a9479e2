# COUPE build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
RTL := $(wildcard rtl/*.sv)
CROSSING_CORNERS := ss_cold ff_hot ss_rclow ff_rchigh
CROSSING_BENCHES := receiver detector pump window flop divider lane tuning
CROSSING_LOOPS := loop400:tt loop600:tt loop400:ss loop600:ss loop400:ff loop600:ff loop450:ss_rclow loop550:ff_rchigh \
	charge:ff_rchigh loop550fine:ff_rchigh loop500fine:tt model:tt_hv_cold model:tt_lv_hot \
	search600:tt search400:ss loop535:ff_hot loop415:tt_lv_hot taps:ff_hot taps:tt_lv_hot \
	trial620:ss trial650:ss

.PHONY: all deps check band-ends taps-spread build layout layout-plot test signoff loop tuning split-plot jitter plots logic flow flow-plot crossings params clean

all: check

# Install the Python packages that the scripts import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# Synthesise the controller, which reads and maps every RTL file
build:
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $(RTL) --top coupe_ctrl; synth -top coupe_ctrl; stat"
	@grep -Eq "^ +[0-9]+ cells$$" build/rtl/synth.log || { echo "build: no cell count in build/rtl/synth.log" >&2; exit 1; }
	@echo "build: coupe_ctrl synthesised, log in build/rtl/synth.log"

# Draw the delay line
layout: build/gds/dline.gds

build/gds/dline.gds: layout/dline.py | deps
	@mkdir -p build/gds
	$(PYTHON) layout/dline.py $@

layout-plot: build/gds/dline.gds
	klayout -zz -r layout/view.py -rd gds=build/gds/dline.gds -rd png=doc/plots/dline_layout.png

test: deps
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
	    echo "signoff: $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS); \
	done

check: deps build test signoff band-ends taps-spread

# Model's band ends against tuning's, from the whole run at each corner
band-ends:
	@set -e; for corner in tt ss ff; do \
	    $(PYTHON) -m model.band_ends build/signoff/coupe/spec/model/$$corner/params.json \
	        build/signoff/coupe/spec/tuning/$$corner/run.log; \
	done

# Peak tap spacing and the lock point's mean and sigma over the whole run's taps samples at each corner
taps-spread:
	@set -e; for corner in tt ss ff; do \
	    $(PYTHON) -m coupe.taps_spread build/signoff/coupe/spec/taps --corner $$corner; \
	done

# Transistor loop in the band the controller's search chose, with its lock transient
loop: deps layout
	$(SIGNOFF) sim signoff/coupe.toml loop --corner $(CORNER) --out build/loop-$(CORNER)
	$(PYTHON) -m coupe.plots lock build/loop-$(CORNER)/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png --corner $(CORNER)

tuning: deps layout
	$(SIGNOFF) sim signoff/coupe.toml tuning --corner $(CORNER) --out build/tuning-$(CORNER)
	$(PYTHON) -m coupe.plots tuning build/tuning-$(CORNER)/spec/tuning/$(CORNER)/run.log doc/plots/tuning_$(CORNER).png --corner $(CORNER)

# Tap 8's rise less fall by band, from the whole run's tuning at each corner
split-plot: deps
	$(PYTHON) -m coupe.plots split $(foreach corner,tt ss ff,$(corner)=build/signoff/coupe/spec/tuning/$(corner)/run.log) doc/plots/tap8_split.png

# Phase noise by source at tap 8, from the model bench's jitter estimate
jitter: deps layout
	$(SIGNOFF) sim signoff/coupe.toml model --corner $(CORNER) --out build/model-$(CORNER)
	$(PYTHON) -m model.jitter plot build/model-$(CORNER)/spec/model/$(CORNER)/jitter/jitter/jitter.json doc/plots/phase_noise_$(CORNER).png

plots: loop tuning jitter

# Refresh the logic bench's parameter sets from the model bench at each corner
params: deps layout
	@set -e; for corner in tt ss ff; do \
	    $(SIGNOFF) sim signoff/coupe.toml model --corner $$corner --out build/params-$$corner; \
	    $(PYTHON) -m model.characterise --save-case build/params-$$corner/spec/model/$$corner/params.json; \
	done

logic: deps
	$(PYTHON) -m logic.run

# Controller through the stock flow under build/flow, and its routed layout
flow: deps
	$(PYTHON) -m flow.run

flow-plot: flow
	$${PYTHON_EXE:-python3} flow/plot.py build/flow/results/sky130hd/coupe_ctrl/base/6_final.gds doc/plots/controller_layout.png

# Each block's shortest bench at the crossing corners, and the loop at the ends of the reference range
crossings: deps layout
	@set -e; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim bench/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner; \
	done; done
	@set -e; for run in $(CROSSING_LOOPS); do bench=$${run%%:*}; corner=$${run##*:}; \
	    $(SIGNOFF) sim bench/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner; \
	done

clean:
	rm -rf build
