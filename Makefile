PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := ug_inv_1 ug_bufclk_1 ug_dfrq_1 ug_mux2_1 ug_xor2_1 ug_tap ug_endcap ug_fill_1 ug_fill_2 ug_fill_4
CORNERS := tt ss ff
GLUE_CELLS := sg13g2_inv_1 sg13g2_buf_1
GLUE_CORNERS := typ tt
CONFIGS := signoff/ugvale.toml signoff/glue_typ.toml signoff/glue.toml
TIMED := scripts/timed

# A cell's inputs: the generator and its parameters, not the canvas study in ugvale/canvas
SOURCES := $(wildcard ugvale/*.py ugvale/cells/*.py ugvale/*/*.tcl) ugvale/views/verilog.py params/canvas.toml params/sizing.toml
CHARACTERISER := $(wildcard ugvale/spice.py ugvale/characterise/*.py) params/characterise.toml params/sizing.toml
EXTRACTED := $(patsubst %,build/extracted/%.spice,$(CELLS))
GLUE_EXTRACTED := $(patsubst %,build/extracted/%.spice,$(GLUE_CELLS))
LIBS := $(patsubst %,build/lib/ugvale_%.lib,$(CORNERS))
GLUE_LIBS := $(patsubst %,build/lib/glue_%.lib,$(GLUE_CORNERS))

.PHONY: all venv explore explore-check canvas-study rail-current cells array site extract lib glue verilog update-views kit-compare test crosscheck signoff reference check clean

all: cells site lib verilog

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

# The central-cell test array is tiled from the drawn cells, and its LEF is again written last
ARRAY_VIEWS := build/lef/ug_central_array.lef
cells: array
array: $(ARRAY_VIEWS)
$(ARRAY_VIEWS): $(patsubst %,build/lef/%.lef,$(CELLS)) $(SOURCES) | venv
	$(PY) -m ugvale array

# The SIPO proof array: end cap, N bits, tap slice, one bit, end cap
SLICE_ARRAY_VIEWS := build/lef/ug_sipo_array.lef
.PHONY: slice-array
cells: slice-array
slice-array: $(SLICE_ARRAY_VIEWS)
$(SLICE_ARRAY_VIEWS): $(patsubst %,build/lef/%.lef,$(CELLS)) $(SOURCES) $(filter-out ugvale/tiler/shift.py ugvale/tiler/track_capacitance.py,$(wildcard ugvale/tiler/*.py)) params/slice.toml | venv
	$(PY) -m ugvale slice-array

# The library's sign-off judges both arrays beside the cells, so extraction waits for them
$(EXTRACTED): $(ARRAY_VIEWS) $(SLICE_ARRAY_VIEWS)

site: build/lef/ugvale_site.lef
build/lef/ugvale_site.lef: $(SOURCES) | venv
	$(PY) -m ugvale site

# The canvas study draws the central cells on every candidate row and rail, outside CI
canvas-study: venv
	$(PY) -m ugvale canvas-study

# Peak supply current of the flip-flop for the rail check of the canvas study
rail-current: extract | venv
	$(PY) -m ugvale rail-current

# CHARACTERISATION
# Liberty comes from the very netlists that signoff simulates again, so signoff extracts them
extract: $(EXTRACTED)
$(EXTRACTED) &: $(patsubst %,build/lef/%.lef,$(CELLS)) signoff/ugvale.toml
	signoff extract signoff/ugvale.toml $(CELLS)

lib: $(LIBS)
$(LIBS) &: $(EXTRACTED) $(CHARACTERISER) | venv
	$(PY) -m ugvale characterise

# Kit cells, characterised by the same code at the kit's typical corner and at V_C. Both glue configurations
# extract the kit's layouts the same way, so one extraction serves the two.
glue: $(GLUE_LIBS)
$(GLUE_EXTRACTED) &: signoff/glue_typ.toml signoff/glue.toml
	signoff extract signoff/glue_typ.toml $(GLUE_CELLS)

$(GLUE_LIBS) &: $(GLUE_EXTRACTED) $(CHARACTERISER) | venv
	$(PY) -m ugvale characterise --glue

# DRIVER EDGES
# ug_inv_1's output edges at every corner and the choice of each configuration's driver edge, outside CI.
# It rewrites the driver edges section of params/characterise.toml and signoff/edges.
.PHONY: edge
edge: build/extracted/ug_inv_1.spice | venv
	$(PY) -m ugvale edge

# KIT COMPARISON
# Both sides of every pair on their extracted netlists at tt and ss, on three workers, outside CI
KIT_COMPARE_CELLS := sg13g2_inv_1 sg13g2_buf_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_dfrbp_1
build/kit_compare/extracted: signoff/glue.toml
	signoff extract signoff/glue.toml $(KIT_COMPARE_CELLS)
	mkdir -p $(@D) && touch $@

kit-compare: $(EXTRACTED) build/kit_compare/extracted | venv
	$(PY) -m ugvale compare

# SIPO PROOF ARRAY SHIFT RUN
# A bit walked from D to Q4 through the extracted array at tt, its figures reported and not gated
SIPO_EXTRACTED := build/extracted/ug_sipo_array.spice
.PHONY: sipo-shift
$(SIPO_EXTRACTED): $(SLICE_ARRAY_VIEWS) signoff/ugvale.toml
	signoff extract signoff/ugvale.toml ug_sipo_array

sipo-shift: $(SIPO_EXTRACTED) build/extracted/ug_bufclk_1.spice build/extracted/ug_inv_1.spice | venv
	$(PY) -m ugvale shift

verilog: build/verilog/ugvale.v
build/verilog/ugvale.v: $(SOURCES) build/lib/ugvale_tt.lib params/characterise.toml | venv
	$(PY) -m ugvale verilog

# Copy freshly built views over the committed ones after a deliberate change, and write the kit comparison
# from its committed results
update-views: all glue
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp $(LIBS) $(GLUE_LIBS) lib/
	cp build/verilog/ugvale.v verilog/
	cp build/verilog/ug_central_array.v verilog/
	cp build/cells/ug_central_array.toml cells/
	cp build/verilog/ug_sipo_array.v verilog/
	cp build/cells/ug_sipo_array.toml cells/
	$(PY) -m ugvale compare --doc-only

# SLICE TEMPLATE
# Bits between ties and every drop of params/slice.toml, worked again on the drawn cells
.PHONY: slice-check
slice-check: cells | venv
	$(PY) -m ugvale.tiler.ties
	$(PY) -m ugvale.tiler.drops

# SOFT BLOCK
# The netlist is written only once Yosys has proved it equal to the RTL. soft-sim takes another netlist,
# such as the routed one, as SOFT_SIM_NETLIST=path, and models of cells beyond verilog/ugvale.v in
# SOFT_SIM_MODELS.
SOFT_NETLIST := build/soft/ug_frame_soft.v
SOFT_SIM_NETLIST ?= $(SOFT_NETLIST)
SOFT_SIM_MODELS ?= verilog/ugvale.v
.PHONY: soft-synth soft-sim
soft-synth: $(SOFT_NETLIST)
$(SOFT_NETLIST): $(wildcard rtl/*.v ugvale/soft/*.ys) ugvale/soft/techmap.v ugvale/soft/synth.py lib/ugvale_tt.lib | venv
	$(PY) -m ugvale.soft synth --netlist $@

soft-sim: $(SOFT_SIM_NETLIST) $(SOFT_SIM_MODELS) | venv
	$(PY) -m ugvale.soft sim --netlist $(SOFT_SIM_NETLIST) --models $(SOFT_SIM_MODELS)

# The routed block for the routed check, on a platform written under build/soft/platform. The flow's own
# make lvs fails as installed, so it is never run: the routed check runs DRC and LVS itself.
SOFT_SUMMARY := build/soft/summary.txt
SOFT_FLOW := $(wildcard ugvale/soft/platform.py ugvale/soft/flow.* ugvale/soft/flow_scripts/*) params/canvas.toml params/sizing.toml
.PHONY: soft-block
soft-block: $(SOFT_SUMMARY)
$(SOFT_SUMMARY): $(SOFT_NETLIST) $(patsubst %,build/lef/%.lef,$(CELLS)) build/lef/ugvale_site.lef $(LIBS) $(SOFT_FLOW) | venv
	$(PY) -m ugvale.soft.flow

# Gate-level check of the routed netlist, with the cells' specify delays
SOFT_ROUTED := build/soft/flow/results/ihp-sg13g2/ug_frame_soft/base/6_final.v
.PHONY: soft-routed-sim
soft-routed-sim: soft-block
	$(MAKE) --no-print-directory soft-sim SOFT_SIM_NETLIST=$(SOFT_ROUTED)

# CHECKS
test: venv
	$(PY) -m pytest -q

crosscheck: lib $(SIPO_EXTRACTED)
	$(PY) -m pytest -q -s -o addopts="" tests/crosscheck

signoff: all glue soft-block
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# Each kit cell's median and worst error against the kit's tables, from the reference check of glue_typ
reference: | venv
	$(PY) -m ugvale.views.reference build/signoff/glue_typ/models/reference.typ.csv build/lib/glue_typ.lib

check: venv
	@rm -f build/stages.tsv
	$(TIMED) tests "pytest" $(MAKE) --no-print-directory test
	$(TIMED) explore @build/explore/check.runs $(MAKE) --no-print-directory explore-check
	$(TIMED) cells "$(words $(CELLS)) cells" $(MAKE) --no-print-directory cells site extract slice-check
	$(TIMED) characterise @build/characterise/simulations $(MAKE) --no-print-directory characterise-count
	$(TIMED) soft-block "1 flow" $(MAKE) --no-print-directory soft-block soft-routed-sim
	$(TIMED) signoff "$(words $(CONFIGS)) config" $(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory reference
	$(TIMED) crosscheck "pytest" $(MAKE) --no-print-directory crosscheck

# The stage's count is every ngspice simulation of both libraries
.PHONY: characterise-count
characterise-count: lib glue verilog
	@cat build/characterise/*.runs.tsv | awk -F'\t' '{ total += $$3 } END { print total }' > build/characterise/simulations

clean:
	rm -rf build
