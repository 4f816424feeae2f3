SIGNOFF ?= signoff
space := $(subst ,, )
comma := ,
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCKS := balun_core buffer clamp bias
SETUP := build/venv/setup.stamp

# every target, and the testbenches' scripts that signoff starts, run in a virtual environment of
# their own, because a distribution's python refuses pip (externally managed)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all chain check test signoff supply spacing supply-resistances currents layout $(addprefix layout-,$(BLOCKS) wiring) macro \
	macro-gds picture gmid crossings mismatch wake-tone records datasheet setup clean

all: chain

# python packages that the measurement code, its tests and the layout scripts import
setup: $(SETUP)

$(SETUP): requirements.txt
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

chain: layout
	$(SIGNOFF) sim signoff/satbalun.toml chain --corner tt
	@cat build/signoff/satbalun.sim.chain/spec/table.md

check: test signoff supply spacing

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the open items print even when one fails
signoff: macro
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# the leaves alone, the routes last since they land on the others' pins; a planted fault redraws
# its own leaf only
layout: $(addprefix layout-,$(BLOCKS))
	$(PYTHON) layout/satbalun.py wiring

$(addprefix layout-,clamp balun_core bias): layout-%: $(SETUP)
	$(PYTHON) layout/$*.py

# the buffer's isolboxes are beyond signoff's lvs and magic, so the kit's lvs deck checks it and the
# project writes its extracted netlist
layout-buffer: $(SETUP)
	$(PYTHON) layout/buffer.py
	$(PYTHON) layout/buffer_deck.py

layout-wiring: $(SETUP)
	$(PYTHON) layout/satbalun.py wiring

# the whole ip as one cell, its netlist joined from the leaves' extracted ones, and the kit's lvs deck
# on it, since signoff's lvs and magic cannot read the buffer's isolboxes
macro: layout macro-gds
	$(SIGNOFF) extract signoff/satbalun.toml clamp balun_core bias wiring
	$(PYTHON) layout/macro_deck.py

picture: macro
	@for block in $(BLOCKS) satbalun; do \
	  GDS=build/layout/$$block.gds PNG=doc/layout/$$block.png \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py || exit 1; \
	done

macro-gds: $(SETUP)
	$(PYTHON) layout/satbalun.py macro

# current density and drop of the drawn supply paths in the built macro, against the resistances that
# the testbenches take
supply: $(SETUP)
	$(PYTHON) -m satbalun.supply build/layout/satbalun.gds --against benches/supply.sp

# the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f) in each built leaf and the macro, which the kit's deck
# that signoff's DRC runs does not report between two wide lines; in the tools' own python, which has klayout
KIT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

spacing:
	$(KIT_PYTHON) layout/wide_spacing.py $(foreach cell,$(BLOCKS) wiring satbalun,build/layout/$(cell).gds)

# outside ci: those resistances, written from the built macro
supply-resistances: $(SETUP)
	$(PYTHON) -m satbalun.supply build/layout/satbalun.gds --write benches/supply.sp --table doc/layout/supply.rst

gmid:
	$(PYTHON) -m satbalun.gmid build --out build/gmid

CROSSINGS := slow_cold_high fast_hot_low slow_res_low fast_res_high fast_cold_low fast_hot_high \
  tt_cold_low tt_cold_high tt_hot_low tt_hot_high ss_cold_low ss_cold_high ss_hot_low ss_hot_high \
  ff_cold_low ff_cold_high ff_hot_low ff_hot_high tt_room_low ss_room_low

# outside ci; a missed row exits 1 and is printed, while an error (exit 2) or a row that a run
# could not measure stops the target
CROSSING = out=$$($(SIGNOFF) sim $(1) --corner $$corner 2>&1); status=$$?; echo "$$out"; \
	  if [ $$status -gt 1 ] || echo "$$out" | grep -q "not measured"; then exit 1; fi

crossings: layout
	@for corner in $(CROSSINGS); do \
	  for bench in loads ac sp noise pd_static; do $(call CROSSING,benches/crossings.toml $$bench); done; \
	  $(call CROSSING,benches/crossings_core.toml core_ac); \
	  $(call CROSSING,benches/crossings_buffer.toml buffer_ac); \
	  $(call CROSSING,benches/crossings_clamp.toml clamp_load); \
	  $(call CROSSING,benches/crossings_bias.toml bias_ratio); \
	done

# outside ci: the noise figure and the gain under mismatch with slow devices and typical passives,
# 120 samples each; as at the crossings, a missed row is printed and an error stops the target
mismatch: layout
	@corner=ss_room; $(call CROSSING,benches/mismatch.toml noise)
	@corner=ss_cold_low; $(call CROSSING,benches/mismatch.toml ac)

# outside ci: the current budget of the supply paths, from the chain's operating point at the locked
# corners and the crossings
CURRENTS_RUN := signoff sim benches/crossings.toml currents

# a missed budget row (exit 1) is what the new budget mends, while an error (exit 2) stops the target
currents: layout
	$(SIGNOFF) sim benches/crossings.toml currents || [ $$? -eq 1 ]
	$(PYTHON) -m satbalun.budget build/signoff/crossings.sim.currents layout/supply/currents.toml \
	  --corners tt,slow_hot,slow_cold,fast_cold,$(subst $(space),$(comma),$(CROSSINGS)) --command "$(CURRENTS_RUN)"

# outside ci: the wake-up with a continuous tone, about 600,000 steps a corner
WAKE_CORNERS := tt slow_cold

wake-tone: layout
	@for corner in $(WAKE_CORNERS); do $(SIGNOFF) sim benches/wake_tone.toml pd_tone --corner $$corner || exit 1; done

MODEL_RUN := build/signoff/satbalun.sim.model/spec/model
FAULT_COPY := build/fault/mirror_ratio

# outside ci: the model at every corner, and again on a copy of the working tree with the
# bias fault; a corner that fails is written into the record as a failure
records: layout
	-$(SIGNOFF) sim signoff/satbalun.toml model
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)/build
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $(FAULT_COPY)
	cp -r build/layout $(FAULT_COPY)/build/
	cd $(FAULT_COPY) && patch -p1 < tests/faults/mirror_ratio.patch && ($(SIGNOFF) sim signoff/satbalun.toml model || true)
	$(PYTHON) -m satbalun.records $(MODEL_RUN) doc/model_record.rst --fault $(FAULT_COPY)/$(MODEL_RUN)

RUN ?= build/signoff/satbalun
COMMIT ?= $(shell git rev-parse --short HEAD)

# plots and row table of doc/datasheet.rst from a finished run; COMMIT must name the commit
# that the run was made at, and the date is read from the run unless DATE is given
datasheet:
	$(PYTHON) -m satbalun.datasheet $(RUN) --commit $(COMMIT) $(if $(DATE),--date $(DATE))

clean:
	rm -rf build
