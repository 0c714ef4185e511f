# korspec: build, benches and checks
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: setup lane check test signoff pending netlists match channel clean model-codes model-bench model-train \
  model-prbs31 model-eye budget boost-sweep rtl-lint rtl-synth reset logic tree latch lane-logic training-plot \
  crossed divider-reset gds layout-plot

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# the main job: the typical lane on transistors
lane: setup netlists gds
	signoff sim signoff/korspec.toml lane --corner typ

# the tests that CI runs
check: setup netlists gds test signoff pending

# leaf cells: xschem schematics netlisted to build/netlists/NAME.spice, each through a
# one-symbol sheet, since xschem writes a subcircuit's parameters only below the top
XSCHEM ?= xschem
LEAF_CELLS ?= bias rxpad term term_cal ctle summer slicer_front slicer h1mux cml_latch cml_latch_reset \
  emfol clkbuf cml2cmos cmos_latch cmos_div2 latch_pair
NETLISTS = $(LEAF_CELLS:%=build/netlists/%.spice)
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/%.sym $(wildcard cells/*.sch cells/*.sym) cells/xschemrc
	@command -v $(XSCHEM) >/dev/null || { echo "netlists: no xschem"; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	@printf 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' $* > $(@D)/$*_sheet.sch
	@cd $(@D) && $(XSCHEM) --rcfile $(CURDIR)/cells/xschemrc -n -s -q -x -r -o . --netlist_filename $*.spice \
	  --tcl "set top_is_subckt 1" $*_sheet.sch > $*.log 2>&1 < /dev/null || true
	@grep -q '^\.subckt $* ' $@ 2>/dev/null || { echo "netlists: xschem wrote no .subckt $* (build/netlists/$*.log)"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlists: a symbol of $* is missing"; rm -f $@; exit 1; }
	@echo "netlisted $*"

# netgen match of a cell's xschem netlist against a hand-written one: make match CELL=x HAND=file
# (the kit's netgen setup drops Nx and ng: those are compared card by card in each cell's note)
match:
	@$(MAKE) --no-print-directory netlists LEAF_CELLS=$(CELL)
	@test -n "$(CELL)" -a -f "$(HAND)" || { echo "match: give CELL and HAND"; exit 1; }
	cd build/netlists && netgen -batch lvs "$(CELL).spice $(CELL)" "$(abspath $(HAND)) $(CELL)" \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl $(CELL).match > $(CELL).netgen.log 2>&1
	@grep -q 'Circuits match uniquely' build/netlists/$(CELL).match && \
	  ! grep -qi 'property error' build/netlists/$(CELL).match && \
	  echo "match $(CELL): circuits match uniquely, no property errors" || \
	  { echo "match $(CELL): no match (build/netlists/$(CELL).match)"; exit 1; }

test: model-codes
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the target fails if either does
signoff: netlists gds
	status=0; \
	signoff run signoff/korspec.toml || status=1; \
	signoff run signoff/latch_pair.toml || status=1; \
	exit $$status

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

channel:
	$(PYTHON) benches/channel_check.py build/channel

# real-number model under Verilator; one build job or two, never -march=native
VERILATOR ?= verilator
VERILATOR_JOBS ?= 2
VERILATOR_FLAGS = --binary --timing --timescale 1ps/1fs --no-sched-zero-delay --assert \
  -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM -Wno-WIDTHEXPAND -Wno-SYNCASYNCNET \
  -j $(VERILATOR_JOBS)

# the model on fixed codes, for the tests
model-codes: build/model/codes/tb_codes

build/model/codes/tb_codes: model/rx_model.sv model/tb_codes.sv
	mkdir -p build/model/codes
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module tb_codes -Mdir build/model/codes -o tb_codes \
	  model/rx_model.sv model/tb_codes.sv

# the logic on the model (model and lane benches); RTL_DIR holds rx_ctrl
RTL_DIR ?= rtl
model-bench: build/model/bench/tb_model

# the binary is rebuilt when RTL_DIR names another folder
build/model/bench/rtl_dir: FORCE
	@mkdir -p $(@D)
	@echo "$(abspath $(RTL_DIR))" | cmp -s - $@ || echo "$(abspath $(RTL_DIR))" > $@

build/model/bench/tb_model: model/rx_model.sv model/tb_model.sv $(wildcard $(RTL_DIR)/rx_*.sv) \
  build/model/bench/rtl_dir
	@test -f $(RTL_DIR)/rx_ctrl.sv || { echo "model-bench: no $(RTL_DIR)/rx_ctrl.sv"; exit 1; }
	mkdir -p build/model/bench
	$(VERILATOR) $(VERILATOR_FLAGS) --top-module tb_model -Mdir build/model/bench -o tb_model \
	  model/rx_model.sv model/tb_model.sv $(wildcard $(RTL_DIR)/rx_*.sv)

# runs of the logic on the model, on the logic bench's parameters unless PARAMS is given
PARAMS ?= tests/cases/model_params_typ.txt

model-train: model-bench
	$(PYTHON) model/run.py $(PARAMS) build/model/train --prbs31-bits 0

model-prbs31: model-bench
	$(PYTHON) model/run.py $(PARAMS) build/model/prbs31

# random jitter of the sampling clock, rms, assumed for the margin at 1e-12 (not measured)
JITTER_PS ?= 0.5

model-eye: model-bench
	$(PYTHON) model/run.py $(PARAMS) build/model/eye --prbs31-bits 0 --eye --jitter-ps $(JITTER_PS)

# worst-case vertical margin budget at the sampling phase
budget:
	$(PYTHON) model/budget.py $(PARAMS) --jitter-ps $(JITTER_PS)

# model eye at every boost code, slow and typ (P1); outside CI, some CPU hours a corner
boost-sweep: setup netlists gds
	for corner in slow typ; do \
	  signoff sim signoff/korspec.toml model --corner $$corner && \
	  $(PYTHON) benches/boost_sweep.py build/signoff/korspec.sim.model/spec/model/$$corner || exit 1; \
	done

FORCE:

# logic
RTL := $(wildcard rtl/rx_*.sv)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

rtl-lint:
	verilator --lint-only -Wall --top-module rx_ctrl $(RTL)

# generic cells, then the kit's typical library for a cell count
rtl-synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(RTL) --top rx_ctrl; synth -top rx_ctrl; \
	  tee -o build/synth/generic.txt stat; dfflibmap -liberty $(STDCELL_LIB); \
	  abc -liberty $(STDCELL_LIB); opt_clean; tee -o build/synth/sg13g2.txt stat -liberty $(STDCELL_LIB)"
	@grep -m1 -E "^ +[0-9]+ cells" build/synth/generic.txt | sed 's/^ */generic: /'
	@grep -m1 -E " cells$$" build/synth/sg13g2.txt | awk '{print "sg13g2 typical: " $$1 " cells, " $$2 " um2"}'
	@grep -m1 -iE "chip area" build/synth/sg13g2.txt || true

# the logic's reset test (Icarus) and its bench around the model (Verilator)
reset:
	sh benches/logic/reset.sh

logic:
	$(PYTHON) benches/logic/logic.py

# the whole CMOS tree at the corners given, two at a time, as CI runs it
TREE_CORNERS ?= typ,slow,fast,cold
tree: netlists gds
	signoff sim signoff/korspec.toml tree --corner $(TREE_CORNERS) -j 2 --out build/tree

# the dividers released from reset at six instants, every corner, outside CI (about 4 CPU
# minutes per corner)
RESET_CORNERS ?= typ,slow,fast,cold
divider-reset: netlists gds
	signoff sim benches/divider_reset.toml divider_reset --corner $(RESET_CORNERS) --out build/divider_reset

# the latch bench as CI runs it, eight samples at every corner
LATCH_CORNERS ?= typ,slow,fast,cold
latch: netlists gds
	signoff sim signoff/korspec.toml latch --corner $(LATCH_CORNERS) --samples 8 -j 2 --out build/latch

# the blocks' shortest benches at the crossed corners, outside CI
# Every part runs even when one before it fails, and the target then fails. The latch
# bench takes two samples, the fewest that signoff draws.
CROSSED_CORNERS ?= fast_hot_low,fast_hot_low_rcwide,slow_hot_rcnarrow,slow_cold_rcnarrow,fast_cold_rcwide,slow_hot_high,fast_hot_high,typ_rcwide,typ_rcnarrow
CROSSED_TREE_CORNER ?= fast_cold_rcwide,fast_hot_high
crossed: setup netlists gds
	status=0; \
	signoff sim benches/crossed.toml slicer summer ctle term spec_pair --corner $(CROSSED_CORNERS) \
	  -j 2 --out build/crossed/blocks || status=1; \
	signoff sim benches/crossed.toml clock --corner $(CROSSED_CORNERS) \
	  -j 2 --out build/crossed/clock || status=1; \
	signoff sim benches/crossed.toml latch --corner $(CROSSED_CORNERS) --samples 2 \
	  -j 2 --out build/crossed/latch || status=1; \
	signoff sim benches/crossed.toml tree --corner $(CROSSED_TREE_CORNER) \
	  -j 1 --out build/crossed/tree || status=1; \
	exit $$status

# CI's lane at the corners given, two at a time
LANE_CORNERS ?= typ
lane-logic: netlists gds
	signoff sim signoff/korspec.toml lane --corner $(LANE_CORNERS) -j 2 --out build/lane

# training trace on the logic bench's typical parameters; writes docs/plots/training_typ.png
training-plot: model-bench
	mkdir -p build/model/trace
	$(PYTHON) model/run.py $(PARAMS) build/model/trace --prbs31-bits 0 --trace build/model/trace/codes.txt
	$(PYTHON) model/plot_training.py build/model/trace/codes.txt docs/plots/training_typ.png \
	  "korspec training on the model, logic bench parameters at typ (make training-plot)"

# the drawn latch pair; the GDS is rebuilt every time and never committed
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
gds:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/latch_pair.py build/gds/latch_pair.gds

layout-plot: gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/latch_pair.gds docs/plots/latch_pair_layout.png \
	  "latch_pair, drawn from build/gds/latch_pair.gds by layout/plot_layout.py (make layout-plot)"

clean:
	rm -rf build
