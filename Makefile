PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all chain check test signoff gmid clean

all: chain

chain:
	$(SIGNOFF) sim signoff/satbalun.toml chain --corner tt
	@cat build/signoff/satbalun.sim.chain/spec/table.md

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the open items print even when one fails
signoff:
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

gmid:
	$(PYTHON) -m satbalun.gmid build --out build/gmid

clean:
	rm -rf build
