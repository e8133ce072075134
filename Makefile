PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF_CONFIG := signoff/raft_guard.toml

.PHONY: all layouts extract liberty verilog block views check test signoff views-update lef-update clean \
	generator-cases generator-signoff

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

# EXTRACTION AND CHARACTERISATION
extract: layouts
	@start=$$(date +%s); \
	signoff extract $(SIGNOFF_CONFIG) && \
	echo "step extraction: $$(( $$(date +%s) - start )) s"

liberty: extract
	@start=$$(date +%s); \
	$(PY) -m raft_guard.characterise --corner typ --corner slow --out build/lib && \
	echo "step characterisation: $$(( $$(date +%s) - start )) s"

verilog: liberty
	@start=$$(date +%s); \
	$(PY) -m raft_guard.verilog --liberty build/lib/raft_guard_typ_1p20V_25C.lib --out build/verilog && \
	echo "step verilog: $$(( $$(date +%s) - start )) s"

# ROUTED BLOCK
block: layouts
	@start=$$(date +%s); \
	$(PY) -m block.run && \
	echo "step block: $$(( $$(date +%s) - start )) s"

views: layouts liberty verilog block

# GENERATOR TEST CELLS
# they are no library cells, so only the drawn checks are run on them
GENERATOR_CASES := routes/rg_mux2_dh double/rg_nor2b_dh double/rg_strapsplit series/rg_tg2 \
	aoi/rg_a21oi_row linked/rg_buf2_link wide/rg_nor2_wide outer/rg_master_row jogs/rg_xedff_jog

generator-cases: layouts
	@start=$$(date +%s); \
	for case in $(GENERATOR_CASES); do \
		$(PY) -m raft_guard.build $$(basename $$case) --cells-dir tests/cases/generator/$$(dirname $$case) \
			--out build/generator_cases || exit 1; \
	done; \
	echo "step generator cases: $$(( $$(date +%s) - start )) s"

generator-signoff: generator-cases
	@start=$$(date +%s); \
	signoff run signoff/generator_cases.toml --only drc,lvs,lef,abutment; status=$$?; \
	echo "step generator cases signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# committed LEF, Liberty and Verilog are generated views; refresh them after a change
views-update: views
	cp build/lef/*.lef lef/
	mkdir -p lib && cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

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

check: views test signoff generator-signoff

clean:
	rm -rf build
