# CONDAX DQ slice. Every view and bench by name.
#   make lane     the whole transistor lane at tt (calibration, four PRBS7 runs)
#   make test     what CI runs: unit tests, then signoff run on each configuration
#   make blocks   each block's bench at tt (figures its budget names)
#   make delay    the DQS delay line over 128 codes at tt, ss and ff (about 20 to 50
#                 CPU-minutes a corner: a long sweep, kept out of CI; doc/notes/delay.md)
#   make crossed  each block's shortest bench at the four crossed corners
#                 (benches/crossed_corners.toml; doc/crossed-corners.md)
#   make tables   gm/ID and delay tables (doc/sizing-tables.md)
#   make channel  regenerate the channel ladders from channel/rlgc.py
#   make plots    doc/channel_loss.png
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := $(wildcard benches/*_tb.sp)

.PHONY: lane test unit signoff blocks crossed delay tables channel plots clean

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

# crossed: each block's shortest bench at the four crossed corners, one run at
# a time. It runs outside CI: here the 52 runs summed to 6,700 s of wall time
# (42 minutes three at once, on a machine shared by eight). A run that fails is
# named and the target fails at the end.
CROSSED_CORNERS := ss_cold ff_hot ss_rclow ff_rchigh
CROSSED_BENCHES := pad_esd pin_cap odt_leg dqs_rx tx_drv dqs_dly slicer slicer_cal \
  tx_ser vref_dac rx_deser tx_drv_edge tx_drv_duty

crossed:
	@fail=""; for b in $(CROSSED_BENCHES); do for c in $(CROSSED_CORNERS); do \
	  echo "== benches/$${b}_tb.sp ($$c)"; \
	  $(PYTHON) benches/sim.py benches/$${b}_tb.sp --corner $$c --out build/crossed \
	    || fail="$$fail $$b/$$c"; done; done; \
	if [ -n "$$fail" ]; then echo "== failed:$$fail"; exit 1; fi

delay:
	@set -e; for c in tt ss ff; do echo "== benches/delay.sp ($$c)"; \
	  $(PYTHON) benches/sim.py benches/delay.sp --add-includes --corner $$c; done

tables:
	$(PYTHON) benches/tables.py

channel:
	$(PYTHON) channel/rlgc.py

plots:
	$(PYTHON) channel/bench.py

clean:
	rm -rf build
