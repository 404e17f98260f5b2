PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim test pytest signoff corners cell-op clean

all: sim

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the whole circuit from the enable sequence at typical
sim: deps
	signoff sim signoff/kowda.toml system --corner tt

test: deps pytest signoff

pytest:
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

clean:
	rm -rf build
