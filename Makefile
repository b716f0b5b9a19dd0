PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := ug_inv_1 ug_bufclk_1
CONFIGS := signoff/ugvale.toml
TIMED := scripts/timed

SOURCES := $(wildcard ugvale/*.py ugvale/cells/*.py ugvale/views/*.py ugvale/*/*.tcl) params/canvas.toml params/sizing.toml

.PHONY: all venv explore explore-check cells site verilog update-views test signoff check clean

all: cells site verilog

# ENVIRONMENT
$(VENV)/.installed: pyproject.toml requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -q -r requirements.txt
	$(VENV)/bin/pip install --disable-pip-version-check -q --no-deps -e .
	touch $@

venv: $(VENV)/.installed

# EXPLORATION
# The whole sweep runs outside CI and rewrites params/sizing.toml and the sweep figures in doc/
explore: venv
	$(PY) -m ugvale explore

explore-check: venv
	$(PY) -m ugvale explore --check

# CELLS
# The LEF is written last, so it stands for the whole cell
cells: $(patsubst %,build/lef/%.lef,$(CELLS))

build/lef/ug_%.lef: $(SOURCES) | venv
	$(PY) -m ugvale cell ug_$*

cell-%: venv
	$(PY) -m ugvale cell $*

site: build/lef/ugvale_site.lef
build/lef/ugvale_site.lef: $(SOURCES) | venv
	$(PY) -m ugvale site

verilog: build/verilog/ugvale.v
build/verilog/ugvale.v: $(SOURCES) | venv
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
	$(TIMED) explore @build/explore/check.runs $(MAKE) --no-print-directory explore-check
	$(TIMED) cells "$(words $(CELLS)) cells" $(MAKE) --no-print-directory all
	$(TIMED) signoff "$(words $(CONFIGS)) config" $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
