# COUPE build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all check build test signoff loop tuning plots clean

all: check

# Nothing is compiled yet: the blocks are SPICE and the benches plain decks.
build:
	@echo "build: nothing to compile"

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
	    echo "signoff: $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS); \
	done

check: build test signoff

# Typical-corner loop with its lock transient
loop:
	$(SIGNOFF) sim signoff/coupe.toml loop --corner $(CORNER) --out build/loop-$(CORNER)
	$(PYTHON) -m coupe.plots lock build/loop-$(CORNER)/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png --corner $(CORNER)

tuning:
	$(SIGNOFF) sim signoff/coupe.toml tuning --corner $(CORNER) --out build/tuning-$(CORNER)
	$(PYTHON) -m coupe.plots tuning build/tuning-$(CORNER)/spec/tuning/$(CORNER)/run.log doc/plots/tuning_$(CORNER).png --corner $(CORNER)

plots: loop tuning

clean:
	rm -rf build
