# CONDAX DQ slice. Every view and bench by name.
#   make lane     the whole transistor lane at tt (calibration, four PRBS7 runs)
#   make test     what CI runs: unit tests, then signoff run on each configuration
#   make blocks   each block's bench at tt (figures its budget names)
#   make delay    the DQS delay line over 128 codes at tt, ss and ff (about 20 to 50
#                 CPU-minutes a corner: a long sweep, kept out of CI; doc/notes/delay.md)
#   make tables   gm/ID and delay tables (doc/sizing-tables.md)
#   make channel  regenerate the channel ladders from channel/rlgc.py
#   make plots    doc/channel_loss.png
#   make rtl-lint   the logic through Verilator lint (-Wall) and an Icarus compile
#   make rtl-reset  the logic's Icarus reset test (prints unknown_outputs)
#   make rtl-check  the logic's own cases around a behavioural stand-in for the slice
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := $(wildcard benches/*_tb.sp)

.PHONY: lane test unit signoff blocks delay tables channel plots clean rtl-lint rtl-reset rtl-check
RTL := rtl/condax_ctrl.sv rtl/condax_meas.sv rtl/condax_rfifo.sv
RTL_INC := rtl/condax_prbs.svh rtl/condax_levels.svh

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

rtl-lint: $(RTL) $(RTL_INC)
	verilator --lint-only -Wall -Irtl --top-module condax_ctrl $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Irtl -o build/rtl/ctrl.vvp $(RTL)

rtl-reset: $(RTL) $(RTL_INC) rtl/tests/reset_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Irtl -o build/rtl/reset.vvp rtl/tests/reset_tb.sv $(RTL)
	vvp -n build/rtl/reset.vvp

rtl-check: $(RTL) $(RTL_INC) rtl/tests/check_tb.sv rtl/tests/phy_stub.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Irtl -o build/rtl/check.vvp rtl/tests/check_tb.sv rtl/tests/phy_stub.sv $(RTL)
	vvp -n build/rtl/check.vvp

rtl/condax_levels.svh: rtl/gen_levels.py
	$(PYTHON) rtl/gen_levels.py > $@

clean:
	rm -rf build
