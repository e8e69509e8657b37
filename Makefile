# lusca-power

CONFIG := signoff/lusca_power.toml
PYTHON ?= python3
SIGNOFF ?= signoff
FUNC_LOG := build/signoff/lusca_power.sim.func/spec/func/tt/post.log

HEADROOM_CORNERS := ss_cold fs_cold sf_cold ff_hot

PDK_ROOT ?= /opt/pdk
comma := ,
space := $(empty) $(empty)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/lusca_core.gds

.PHONY: all deps sim check test signoff layout layout-png pattern headroom plots lock clean \
	crossings hd2-junction offset-samples records pins \
	trim-superposition drift-ends-samples integration-decks iin-mean iin-cap settling

all: check

# Python packages of the benches and tests
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# draw lusca_core in batch Magic; the script exits non-zero on any error
layout:
	@mkdir -p build/layout
	@rm -f $(LAYOUT_GDS)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lusca_core.tcl \
		> magic.log 2>&1 < /dev/null || { tail -20 magic.log; echo "layout: magic failed"; exit 1; }
	@test -s $(LAYOUT_GDS) || { echo "layout: $(LAYOUT_GDS) not written"; exit 1; }
	@echo "layout: wrote $(LAYOUT_GDS)"
	@echo "layout: $$(grep -ci warning build/layout/magic.log) Magic warnings in build/layout/magic.log"
	@grep -i warning build/layout/magic.log | sort | uniq -c | sort -rn || true

# picture of the drawn core for the datasheet
layout-png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py $(LAYOUT_GDS) doc/plots/lusca_core_layout.png

# regenerate the function bench's input pattern
pattern:
	$(PYTHON) benches/pattern.py tests/cases/func_pattern.inc

# whole circuit at tt: detected against ideal mean square
sim: deps layout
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

# datasheet plots at tt, ss_cold and ff_hot, on the extracted core
plots: layout
	$(SIGNOFF) sim $(CONFIG) core_dc --samples 0
	$(SIGNOFF) sim $(CONFIG) hd2 --samples 0
	$(SIGNOFF) sim $(CONFIG) func --corner tt --samples 0
	$(PYTHON) scripts/plots.py

# runs outside sign-off, recorded in doc/crossings.md and doc/datasheet.md
EXTRACTED := build/extracted/lusca_core.spice
JOBS ?= 4

$(EXTRACTED): layout
	$(SIGNOFF) extract signoff/lusca_core.toml lusca_core

# every block's short bench at the crossings, on the extracted core
crossings: $(EXTRACTED)
	$(PYTHON) scripts/crossings.py crossings -j $(JOBS)

# the model's 1 ms records with the parameters that the model bench measures at each corner,
# and its speed against the transistors on the function pattern (outside CI)
records: layout
	$(SIGNOFF) sim $(CONFIG) model --samples 0 -j 3
	$(PYTHON) scripts/records.py --signoff $(SIGNOFF)

# hd2 at ff_hot with the pw2dn junction capacitance of B's and X's p-wells, measured in the GDS
hd2-junction: $(EXTRACTED)
	$(PYTHON) scripts/crossings.py hd2-junction

# offset at tt over 200 mismatch samples
offset-samples: layout
	$(PYTHON) scripts/crossings.py offset-samples --samples 200 -j $(JOBS)

# pin levels and the loop at the load limit, the loop gain over the output range, and the loop
# at full scale at every supply and temperature crossing (outside CI); signoff sim exits with 1
# where a point misses a row, and the range runs record such a miss
RANGE_CROSSINGS := $(subst $(space),$(comma),$(foreach p,tt ss ff,$(foreach v,1v71 1v89,$(foreach t,0c 85c,$(p)_$(v)_$(t)))))
pins: layout
	$(SIGNOFF) sim benches/pins.toml pins loop --samples 0 -j $(JOBS) --out build/work_pins/pins
	$(SIGNOFF) sim benches/range.toml loop_range --corner tt,ss_cold,ff_hot,ss_1v71_85c --samples 0 \
		-j $(JOBS) --out build/work_pins/range || [ $$? -eq 1 ]
	$(SIGNOFF) sim benches/range.toml loop_fs --corner $(RANGE_CROSSINGS) --samples 0 \
		-j $(JOBS) --out build/work_pins/full_scale || [ $$? -eq 1 ]

# the front end's limits on IIN (outside CI): its residual mean at tt, its source capacitance
# at ff_hot, and the settling of the mean at each corner from the model's tau
INTEGRATION := build/integration
IIN_MEANS ?= 1u,0,-1u
CIN_STEPS ?= 0,1p,1.3p,1.6p,2p
PARAMS_DIR := build/signoff/lusca_power.sim.model/spec/model

# both decks are the benches' own with one line changed, so check that the change took
integration-decks:
	@mkdir -p $(INTEGRATION)
	sed -e '1a .param iin_mean=0' -e 's#^Iin 0 iin dc 0$$#Iin 0 iin dc {iin_mean}#' \
		-e 's#^\.include \.\./cells/#.include $(CURDIR)/cells/#' \
		-e 's#^\.include fixture\.spice#.include $(CURDIR)/benches/fixture.spice#' \
		benches/offset.sp > $(INTEGRATION)/offset_mean.sp
	@grep -q '^Iin 0 iin dc {iin_mean}$$' $(INTEGRATION)/offset_mean.sp || \
		{ echo "integration: benches/offset.sp has no 'Iin 0 iin dc 0' line"; exit 1; }
	sed -e '1a .param cin_extra=0' -e '/^Iin 0 iin /a Cin_extra iin 0 {cin_extra}' \
		-e 's#^\.include \.\./cells/#.include $(CURDIR)/cells/#' \
		-e 's#^\.include fixture\.spice#.include $(CURDIR)/benches/fixture.spice#' \
		benches/hd2.sp > $(INTEGRATION)/hd2_cap.sp
	@grep -q '^Cin_extra iin 0 {cin_extra}$$' $(INTEGRATION)/hd2_cap.sp || \
		{ echo "integration: benches/hd2.sp has no Iin line"; exit 1; }

iin-mean: layout integration-decks
	$(SIGNOFF) sim benches/integration.toml offset --corner tt --samples 0 --at iin_mean=$(IIN_MEANS) \
		-j $(JOBS) --out build/work_integration/iin_mean

# signoff sim exits with 1 where a step misses 10 MHz, as the larger steps must
iin-cap: layout integration-decks
	$(SIGNOFF) sim benches/integration.toml hd2 --corner ff_hot --samples 0 --at cin_extra=$(CIN_STEPS) \
		-j $(JOBS) --out build/work_integration/iin_cap || [ $$? -eq 1 ]

settling: layout
	$(SIGNOFF) sim $(CONFIG) model --samples 0 -j 3
	$(PYTHON) scripts/settling.py $(PARAMS_DIR)

# the trim's steps by superposition against all 63 codes on mismatch samples (outside CI)
SUPERPOSITION_SAMPLES ?= 5
trim-superposition: layout
	$(SIGNOFF) sim benches/superposition.toml trim_superposition --samples $(SUPERPOSITION_SAMPLES) \
		-j $(JOBS) --out build/work_superposition

# the trim's drift from the end trim points on 30 samples at tt (outside CI, for CI's time)
drift-ends-samples: layout
	$(SIGNOFF) sim benches/drift_ends.toml trim_ends --corner tt --samples 30 \
		-j $(JOBS) --out build/work_drift_ends

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, then the time that each part and bench took
signoff:
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || { status=1; break; }; \
	done; \
	$(PYTHON) scripts/ci_times.py build/signoff || [ $$status -ne 0 ] || status=1; \
	exit $$status

check: layout test signoff

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
