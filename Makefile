# korspec: build, benches and checks
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: setup lane check test signoff pending channel clean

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

clean:
	rm -rf build
