# CONDAX DQ slice. Every view and bench by name.
#   make lane     the whole transistor lane at tt (calibration, four PRBS7 runs)
#   make test     what CI runs: unit tests, then signoff run on each configuration
#   make blocks   each block's bench at tt (figures its budget names)
#   make delay    the DQS receiver and delay line over 128 codes at tt, ss and ff
#                 (the signoff bench delay, doc/notes/delay.md)
#   make crossed  each block's shortest bench at the four crossed corners
#                 (benches/crossed_corners.toml; doc/crossed-corners.md)
#   make tables   gm/ID and delay tables (doc/sizing-tables.md)
#   make channel  regenerate the channel ladders from channel/rlgc.py
#   make plots    doc/channel_loss.png
#   make rtl-lint   the logic through Verilator lint (-Wall) and an Icarus compile
#   make rtl-reset  the logic's Icarus reset test (prints unknown_outputs)
#   make rtl-check  the logic's own cases around a behavioural stand-in for the slice
#   make model    the C++ link model around the Verilated logic (build/model/condax_model)
#   make model-test  the model's unit tests (no logic needed)
#   make logic-bench the logic's self-checking bench around the model (signoff bench logic)
#   make slew-check  tx_drv's edge bench at tt: each slew code faster than the one below
#                 (the fault slew_load_polarity's own test)
#   make layout-png  doc/dqs_rx_layout.png, the drawn receiver's picture
#   make layout   each drawn block from its own script (layout/NAME.py, or layout/dqs_rx.tcl in Magic) into
#                 build/layout/NAME.gds; no GDS is committed
#   make model-tables  the model's tables at tt, ss and ff (model/tables/CORNER), from
#                 the blocks bench through signoff sim (about 10 CPU-minutes a corner)
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_BENCHES := $(wildcard benches/*_tb.sp)

.PHONY: layout layout-png lane test unit signoff blocks delay tables channel plots clean rtl-lint rtl-reset rtl-check model model-test logic-bench FORCE model-tables crossed slew-check
RTL := rtl/condax_ctrl.sv rtl/condax_meas.sv rtl/condax_rfifo.sv
RTL_INC := rtl/condax_prbs.svh rtl/condax_levels.svh

lane:
	signoff sim signoff/condax.toml lane --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# Four benches at once, each with at most two ngspice runs. Whole CI runs on
# two and on four cores read within the run-to-run spread of CPU-s, and two
# cores took 71 minutes of wall time (doc/design-notes.md, the lane, 15). The
# drawn blocks' layouts are built first: the configurations read them.
SIGNOFF_CORES ?= 4
signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run -j $(SIGNOFF_CORES) $$c; done

test: unit layout signoff
	@echo "== signoff/pending (figures not yet met, parts not yet built)"
	@cat signoff/pending

blocks:
	@set -e; for d in $(BLOCK_BENCHES); do echo "== $$d ($(CORNER))"; \
	  $(PYTHON) benches/sim.py $$d --corner $(CORNER); done

# crossed: each block's shortest bench at the four crossed corners, one run at
# a time. It runs outside CI: here the first 52 runs summed to 6,700 s of wall
# time (42 minutes three at once, on a machine shared by eight); tx_drv_clock
# adds four runs of 2 to 3 minutes. A run that fails is named and the target
# fails at the end.
CROSSED_CORNERS := ss_cold ff_hot ss_rclow ff_rchigh
CROSSED_BENCHES := pad_esd pin_cap odt_leg dqs_rx tx_drv dqs_dly slicer slicer_cal \
  tx_ser vref_dac rx_deser tx_drv_edge tx_drv_duty tx_drv_clock

crossed:
	@fail=""; for b in $(CROSSED_BENCHES); do for c in $(CROSSED_CORNERS); do \
	  echo "== benches/$${b}_tb.sp ($$c)"; \
	  $(PYTHON) benches/sim.py benches/$${b}_tb.sp --corner $$c --out build/crossed \
	    || fail="$$fail $$b/$$c"; done; done; \
	if [ -n "$$fail" ]; then echo "== failed:$$fail"; exit 1; fi

delay:
	@set -e; for c in tt ss ff; do echo "== delay bench at $$c"; \
	  signoff sim signoff/condax.toml delay --corner $$c; done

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
# The blocks bench copies its run's tables to CONDAX_TABLES_OUT
slew-check:
	$(PYTHON) benches/slew_check.py --corner tt

model-tables:
	@set -e; for c in tt ss ff; do echo "== blocks at $$c: model/tables/$$c"; \
	  rm -rf model/tables/$$c; \
	  CONDAX_TABLES_OUT=$(CURDIR)/model/tables/$$c signoff sim signoff/condax.toml blocks --corner $$c; \
	  test -f model/tables/$$c/corner.txt; done

# The drawn blocks, each by one script of its own with the kit's klayout
# module (PYTHON_EXE); the layouts go under build/, never into git
LAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN := dqs_rx dqs_dly
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	$(LAYOUT_PY) layout/$*.py build/layout/$*.gds

# Redraw the line on a size change: its script reads every W and L there
build/layout/dqs_dly.gds: blocks/dqs_dly.sp

# The layout picture in the notes (KLayout's renderer)
layout-png: build/layout/dqs_rx.gds
	$(LAYOUT_PY) layout/render_png.py build/layout/dqs_rx.gds doc/dqs_rx_layout.png

# dqs_rx is drawn by a Magic Tcl script with the kit's device generators
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/dqs_rx.gds: layout/dqs_rx.tcl
	@mkdir -p build/layout
	OUT=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dqs_rx.tcl </dev/null

clean:
	rm -rf build

# The link model. MODEL_RTL may name another source list, e.g. the harness
# stand-in tests/cases/ctrl_standin.sv while rtl/ holds no logic yet.
MODEL_DIR ?= build/model
MODEL_SRC := model/tables.cpp model/link.cpp model/eye.cpp
MODEL_RTL ?= $(filter-out %_tb.sv,$(wildcard rtl/*.sv))
CXXFLAGS_MODEL := -std=c++17 -O2 -Wall -Wextra

# Build under a lock: the blocks and logic benches may both ask at once
model:
	@mkdir -p $(MODEL_DIR)
	@flock $(MODEL_DIR)/.lock $(MAKE) --no-print-directory -s $(MODEL_DIR)/condax_model

# Rebuild when the source list changes
$(MODEL_DIR)/rtl.list: FORCE
	@mkdir -p $(MODEL_DIR); echo "$(MODEL_RTL)" | cmp -s - $@ || echo "$(MODEL_RTL)" > $@

FORCE:

$(MODEL_DIR)/condax_model: $(MODEL_SRC) model/main.cpp model/*.hpp $(MODEL_RTL) $(wildcard rtl/*.svh) $(MODEL_DIR)/rtl.list
	@test -n "$(MODEL_RTL)" || { echo "model: rtl/ holds no SystemVerilog source (condax_ctrl)" >&2; exit 1; }
	@mkdir -p $(MODEL_DIR)
	verilator --cc -O2 --top-module condax_ctrl -Wno-fatal -Irtl -Mdir $(MODEL_DIR)/obj \
	  --build -j 2 --exe $(abspath model/main.cpp $(MODEL_SRC)) \
	  -CFLAGS "-std=c++17 -O2 -I$(abspath model)" -o condax_model $(MODEL_RTL) >$(MODEL_DIR)/build.log 2>&1 \
	  || { tail -30 $(MODEL_DIR)/build.log >&2; exit 1; }
	cp $(MODEL_DIR)/obj/condax_model $@

$(MODEL_DIR)/test_model: $(MODEL_SRC) tests/model/test_model.cpp model/*.hpp
	@mkdir -p $(MODEL_DIR)
	g++ $(CXXFLAGS_MODEL) -Imodel -o $@ tests/model/test_model.cpp $(MODEL_SRC)

model-test: $(MODEL_DIR)/test_model
	$(MODEL_DIR)/test_model tests/cases

logic-bench:
	$(PYTHON) benches/logic_bench.py
