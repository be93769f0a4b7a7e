# CONDAX DQ slice. Every view and bench by name.
#   make lane     the whole transistor lane at tt (calibration, four PRBS7 runs)
#   make test     what CI runs: unit tests, then signoff run on each configuration
#   make blocks   each block's bench at tt (figures its budget names)
#   make delay    the DQS delay line over 128 codes at tt, ss and ff (about 20 to 50
#                 CPU-minutes a corner: a long sweep, kept out of CI; doc/notes/delay.md)
#   make tables   gm/ID and delay tables (doc/sizing-tables.md)
#   make channel  regenerate the channel ladders from channel/rlgc.py
#   make plots    doc/channel_loss.png
#   make model-tables  the model's tables at tt, ss and ff (model/tables/CORNER), from
#                 the blocks bench through signoff sim (about 10 CPU-minutes a corner)
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := $(wildcard benches/*_tb.sp)

.PHONY: lane test unit signoff blocks delay tables channel plots clean model-tables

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

delay:
	@set -e; for c in tt ss ff; do echo "== benches/delay.sp ($$c)"; \
	  $(PYTHON) benches/sim.py benches/delay.sp --add-includes --corner $$c; done

tables:
	$(PYTHON) benches/tables.py

channel:
	$(PYTHON) channel/rlgc.py

plots:
	$(PYTHON) channel/bench.py

# The blocks bench copies its run's tables to CONDAX_TABLES_OUT
model-tables:
	@set -e; for c in tt ss ff; do echo "== blocks at $$c: model/tables/$$c"; \
	  rm -rf model/tables/$$c; \
	  CONDAX_TABLES_OUT=$(CURDIR)/model/tables/$$c signoff sim signoff/condax.toml blocks --corner $$c; \
	  test -f model/tables/$$c/corner.txt; done

clean:
	rm -rf build
