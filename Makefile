# lusca-power

CONFIG := signoff/lusca_power.toml
PYTHON ?= python3
SIGNOFF ?= signoff
FUNC_LOG := build/signoff/lusca_power.sim.func/spec/func/tt/post.log

.PHONY: all sim check test signoff pattern lock clean

all: check

# regenerate the function bench's input pattern
pattern:
	$(PYTHON) benches/pattern.py benches/func_pattern.inc

# whole circuit at tt: detected against ideal mean square
sim:
	$(SIGNOFF) sim $(CONFIG) func --corner tt --samples 0
	@cat $(FUNC_LOG)

test:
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
