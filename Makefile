VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim test pytest signoff corners cell-op layout layout-png trap-study tap-study imd3-sweep plots sweep crossings routes tables clean rtl

all: sim

# debian's own python refuses pip installs, so the packages live in a venv under build
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# main job: the whole circuit from reset and enable at typical, with kowda_ctrl in icarus
sim: deps layout rtl
	signoff sim signoff/kowda.toml system --corner tt

test: deps pytest layout rtl signoff

pytest: deps
	$(PYTHON) -m pytest -q

signoff:
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the short benches at the two extreme corners, outside CI
corners: deps
	for bench in compression zcg evenmode startup; do \
	  for corner in ss_cold ff_hot; do \
	    signoff sim signoff/kowda.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# one cell's operating points that set the cg divider ratio
cell-op:
	for corner in tt ss_cold ff_hot; do signoff sim signoff/kowda.toml cell_op --corner $$corner || exit 1; done

# kowda_ctrl for the system bench's d_cosim
rtl: build/rtl/kowda_ctrl.vvp

build/rtl/kowda_ctrl.vvp: rtl/kowda_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/kowda_ctrl.sv

# kowda_ctrl through the stock OpenROAD flow and its timing at the slow and fast corners, under build/flow
.PHONY: flow
flow: deps
	$(PYTHON) -m benches.flow

# the drawn core, Magic's extraction, its fingers merged, and the merged netlist's dc check
layout: deps
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pa_array.tcl < /dev/null
	signoff extract -D merged= signoff/kowda_core.toml pa_array
	$(PYTHON) -m kowda.merge build/extracted/pa_array.spice build/layout/pa_array.merged.spice
	$(PYTHON) layout/dc_check.py build/extracted/pa_array.spice build/layout/pa_array.merged.spice

# the committed picture in doc/, drawn by klayout's python module
layout-png: layout
	$${PYTHON_EXE:-python3} layout/pa_array_png.py

# the trap's part in the headline, on patched copies under build (schematic and extracted core, outside CI),
# with the README's and datasheet's tables and figure redrawn from it
trap-study: deps layout
	$(PYTHON) studies/trap/run.py
	$(PYTHON) doc/tables.py write
	$(PYTHON) doc/plots.py trap-study

# the two-tone from deep back-off into compression at tt, into doc/results/imd3_sweep.csv (extracted, outside CI)
imd3-sweep: deps layout
	signoff sim studies/datasheet.toml imd3_sweep --corner tt
	$(PYTHON) studies/datasheet/collect.py

# the datasheet's curves from the run folders of the last whole signoff run and the studies' values
plots: deps
	$(PYTHON) doc/plots.py build/signoff/kowda/spec

# the cg rails moved from the tap at three corners and the split supplies, into doc/results/tap_study.csv (extracted, outside CI)
tap-study: deps layout
	$(PYTHON) studies/tap/run.py

# the model over spacing and centre frequency against the two-tone, with and without the trap,
# into doc/results/sweep.csv (tt, outside CI, after make layout)
sweep: deps
	$(PYTHON) studies/sweep/run.py

# each block's shortest bench at the crossings of the corners, into doc/results/crossings.csv (extracted core, outside CI)
crossings: deps
	$(PYTHON) studies/crossings.py

# the core's source and drain drops and its current densities, from the route figures of make layout and the
# cell currents of the compression runs of the last whole signoff run, into doc/results/core_drop.csv and core_density.csv
routes: deps
	$(PYTHON) layout/core_routes.py --runs "signoff run signoff/kowda.toml, compression bench at tt, ss_cold and ff_hot, extracted core" \
	  build/signoff/kowda/spec/compression/tt build/signoff/kowda/spec/compression/ss_cold build/signoff/kowda/spec/compression/ff_hot

# the README's figure tables from the values files in doc/results
tables: deps
	$(PYTHON) doc/tables.py write

clean:
	rm -rf build
