# CONDAX DQ slice. Every view and bench by name.
#   make lane     the whole transistor lane at tt (calibration, four PRBS7 runs)
#   make test     what CI runs: unit tests, then signoff run on each configuration
#   make blocks   each block's bench at tt (figures its budget names)
#   make tables   gm/ID and delay tables (docs/sizing-tables.md)
#   make channel  regenerate the channel ladders from channel/rlgc.py
#   make plots    docs/channel_loss.png
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := $(wildcard benches/*_tb.sp)

.PHONY: lane test unit signoff blocks tables channel plots clean

lane:
	signoff sim signoff/condax.toml lane --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: unit signoff
	@echo "== signoff/pending (figures not yet met, parts not yet built)"
	@cat signoff/pending

blocks:
	@set -e; for d in $(BLOCK_BENCHES); do echo "== $$d ($(CORNER))"; \
	  $(PYTHON) benches/sim.py $$d --corner $(CORNER); done

tables:
	$(PYTHON) benches/tables.py

channel:
	$(PYTHON) channel/rlgc.py

plots:
	$(PYTHON) channel/bench.py

clean:
	rm -rf build
