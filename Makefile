PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all chain check test signoff layout picture gmid crossings clean

all: chain

chain:
	$(SIGNOFF) sim signoff/satbalun.toml chain --corner tt
	@cat build/signoff/satbalun.sim.chain/spec/table.md

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the open items print even when one fails
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

layout:
	$(PYTHON) layout/balun_core.py

picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

gmid:
	$(PYTHON) -m satbalun.gmid build --out build/gmid

CROSSINGS := slow_cold_high fast_hot_low slow_res_low fast_res_high

# outside ci; the rows print as met or missed, and a run that cannot finish stops the target
crossings: layout
	@for corner in $(CROSSINGS); do \
	  for bench in loads ac; do $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner || exit 1; done; \
	  $(SIGNOFF) sim benches/crossings_core.toml core_ac --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
