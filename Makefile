# lusca-power

CONFIG := signoff/lusca_power.toml
PYTHON ?= python3
SIGNOFF ?= signoff
FUNC_LOG := build/signoff/lusca_power.sim.func/spec/func/tt/post.log

HEADROOM_CORNERS := ss_cold fs_cold sf_cold ff_hot

.PHONY: all deps sim check test signoff pattern headroom plots lock clean

all: check

# Python packages of the benches and tests
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# regenerate the function bench's input pattern
pattern:
	$(PYTHON) benches/pattern.py tests/cases/func_pattern.inc

# whole circuit at tt: detected against ideal mean square
sim: deps
	$(SIGNOFF) sim $(CONFIG) func --corner tt --samples 0
	@cat $(FUNC_LOG)

# VDS - Vdsat of the core and splitter at the crossings, in mV
headroom:
	$(PYTHON) benches/headroom_deck.py
	@for corner in $(HEADROOM_CORNERS); do \
		mkdir -p build/headroom/$$corner; \
		{ head -1 benches/headroom.sp; $(PYTHON) scripts/corner_header.py $$corner; \
		  tail -n +2 benches/headroom.sp | sed "s#\.\./cells/#$(CURDIR)/cells/#"; } > build/headroom/$$corner/run.sp; \
		(cd build/headroom/$$corner && ngspice -b run.sp > run.log 2>&1) || { echo "headroom: $$corner failed"; exit 1; }; \
		echo "headroom at $$corner"; grep -E "^(input|margin)" build/headroom/$$corner/run.log; \
	done

# datasheet plots from schematic runs at tt, ss_cold and ff_hot
plots:
	$(SIGNOFF) sim $(CONFIG) core_dc --samples 0
	$(SIGNOFF) sim $(CONFIG) hd2 --samples 0
	$(SIGNOFF) sim $(CONFIG) func --corner tt --samples 0
	$(PYTHON) scripts/plots.py

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
