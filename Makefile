PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := ug_inv_1 ug_bufclk_1
CONFIGS := signoff/ugvale.toml
TIMED := scripts/timed

.PHONY: all venv cells site verilog views update-views test signoff check clean

all: cells site verilog

# ENVIRONMENT
$(VENV)/.installed: pyproject.toml requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -q -r requirements.txt
	$(VENV)/bin/pip install --disable-pip-version-check -q --no-deps -e .
	touch $@

venv: $(VENV)/.installed

# CELLS
cells: $(addprefix cell-,$(CELLS))

cell-%: venv
	$(PY) -m ugvale cell $*

site: venv
	$(PY) -m ugvale site

verilog: venv
	$(PY) -m ugvale verilog

# Copy freshly built views over the committed ones after a deliberate change
update-views: all
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/
	cp build/verilog/ugvale.v verilog/

# CHECKS
test: venv
	$(PY) -m pytest -q

signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: venv
	@rm -f build/stages.tsv
	$(TIMED) tests "pytest" $(MAKE) --no-print-directory test
	$(TIMED) cells "$(words $(CELLS)) cells" $(MAKE) --no-print-directory all
	$(TIMED) signoff "$(words $(CONFIGS)) configurations" $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
