# korspec: build, benches and checks
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: setup lane check test signoff pending channel clean rtl-lint rtl-synth reset logic

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# the main job: the typical lane on transistors
lane: setup
	signoff sim signoff/korspec.toml lane --corner typ

# the tests that CI runs
check: setup test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/korspec.toml

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

channel:
	$(PYTHON) benches/channel_check.py build/channel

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

clean:
	rm -rf build
