# abbintdiff benches, layout and sign-off
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
PYTHON_EXE ?= python3

.DEFAULT_GOAL := function
.PHONY: inputs function sim check unit netlists layout extracted ties picture crossings model model-records plots datasheet pending clean

# everything a simulation reads
inputs: model netlists layout extracted

# function bench at one corner
function: inputs
	signoff sim signoff/abbintdiff.toml function --corner $(CORNER)

# any bench at one corner: make sim BENCH=ac CORNER=ff_cold
sim: inputs
	signoff sim signoff/abbintdiff.toml $(BENCH) --corner $(CORNER)

# the Verilog-A model, compiled by OpenVAF
model: build/model/abbintdiff.osdi

build/model/abbintdiff.osdi: model/abbintdiff.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the model's response and DC-step recovery at every corner, recorded in doc/model_records.rst
# (outside CI, about 10 minutes)
model-records: inputs
	python3 model/records.py

# matplotlib for the datasheet curves, from PyPI into a virtual environment of its own
VENV := build/venv

$(VENV)/.matplotlib:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib numpy
	@touch $@

# datasheet curves and figures at every corner (outside CI, about 20 minutes)
plots: $(VENV)/.matplotlib inputs
	$(VENV)/bin/python scripts/datasheet_plots.py

# doc/datasheet.rst from its template, the last make check and make plots
datasheet:
	python3 scripts/datasheet.py

# drawn blocks, each a leaf of the channel
BLOCKS := intcore differentiator vcm bias
GDS := $(BLOCKS:%=build/gds/%.gds)
MERGED := $(BLOCKS:%=build/extracted/%.merged.spice)

# each drawn block's schematic with its leaf cells, for LVS and the block benches
netlists: $(BLOCKS:%=build/netlist/%.spice)

build/netlist/intcore.spice: cells/ota_int.spice cells/reset.spice cells/intcore.spice
build/netlist/differentiator.spice: cells/ota_diff.spice cells/differentiator.spice
build/netlist/vcm.spice: cells/vcm.spice
build/netlist/bias.spice: cells/bias.spice
build/netlist/%.spice:
	@mkdir -p $(@D)
	@echo "* written by make from $^" > $@
	@cat $^ >> $@
	@echo "wrote $@"

# the drawn blocks
layout: $(GDS)

build/gds/intcore.gds: layout/ota_int.py layout/reset.py
build/gds/differentiator.gds: $(wildcard layout/ota_diff.py)
build/gds/%.gds: layout/%.py layout/draw.py
	$(PYTHON_EXE) layout/$*.py $@

# each drawn block extracted by Magic, its parallel fingers merged so that transients run in CI time
extracted: $(MERGED)

build/extracted/%.merged.spice: build/gds/%.gds build/netlist/%.spice scripts/merge_parallel.py
	signoff extract layout/magic.toml $*
	python3 scripts/merge_parallel.py build/extracted/$*.spice $@

# substrate tie reach of every part of N+ active, which the kit's LU.b flags only for a whole shape
ties: layout
	$(PYTHON_EXE) scripts/tie_reach.py $(GDS)

# pictures of the drawn blocks for the datasheet
picture: layout
	@for block in $(BLOCKS); do \
	  $(PYTHON_EXE) layout/picture.py build/gds/$$block.gds doc/$$block.png || exit $$?; \
	done

# each block's short benches at the crossed corners, recorded in doc/crossings.rst
crossings: inputs
	python3 crossings/run.py

# unit tests of the measurement scripts
unit:
	python3 tests/test_noise_shares.py
	python3 tests/test_merge_parallel.py
	python3 tests/test_model_fit.py
	python3 tests/test_datasheet.py
	python3 tests/test_datasheet_plots.py
	$(PYTHON_EXE) tests/test_tie_reach.py

# whole sign-off of every configuration, then the open rows
check: unit inputs ties
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
