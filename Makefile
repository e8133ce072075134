PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF_CONFIG := signoff/raft_guard.toml

.PHONY: all layouts block views check test signoff lef-update clean

all: views

# PYTHON PACKAGES
$(VENV)/ready: requirements.txt
	@start=$$(date +%s); \
	$(PYTHON) -m venv $(VENV) && \
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt && \
	touch $@ && \
	echo "step python packages: $$(( $$(date +%s) - start )) s"

# LAYOUTS AND LEF
layouts: $(VENV)/ready
	@start=$$(date +%s); \
	$(PY) -m raft_guard.build --out build && \
	echo "step layouts: $$(( $$(date +%s) - start )) s"

# ROUTED BLOCK
block: layouts
	@start=$$(date +%s); \
	$(PY) -m block.run && \
	echo "step block: $$(( $$(date +%s) - start )) s"

views: layouts block

# committed LEF is a generated view; refresh it after a layout change
lef-update: layouts
	cp build/lef/*.lef lef/

# TESTS AND SIGN-OFF
test: $(VENV)/ready
	@start=$$(date +%s); \
	$(PY) -m pytest -q tests; status=$$?; \
	echo "step unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: views
	@start=$$(date +%s); \
	signoff run $(SIGNOFF_CONFIG); status=$$?; \
	echo "step signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

check: views test signoff

clean:
	rm -rf build
