PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: FORCE all layout picture plots flow bist unit pending signoff sweeps test clean

all: layout
	signoff sim signoff/hohvik.toml macro --corner tt

# DRAWN BLOCKS
# A drawing takes under a second, so it is always redone.
BLOCKS := replica_column bitcell precharge sense_latch write_driver

layout: $(BLOCKS:%=build/gds/%.gds)
	$(KLAYOUT_PYTHON) layout/column.py build/gds

build/gds/%.gds: FORCE
	$(KLAYOUT_PYTHON) layout/$*.py $@

FORCE:

PICTURES := bitcell bitcell_tile column_blocks

picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/replica_column.gds doc/replica_column.png
	for name in $(PICTURES); do $(KLAYOUT_PYTHON) layout/picture.py build/gds/$$name.gds doc/$$name.png 500 || exit 1; done

# Datasheet curves from the run folders of the last `make signoff`, outside CI (needs matplotlib)
plots:
	$(PYTHON) -m hohvik.plots build/signoff/hohvik doc

# SEQUENCER FLOW
flow:
	flow/run_flow.sh

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# SEQUENCER
# March C- bench on the model and the reset test, in Icarus Verilog.
bist:
	$(PYTHON) -m hohvik.bist_bench

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# SWEEPS
# Outside CI: crossings, 300-sample column runs, address skew and the TMARGIN screen.
sweeps: layout
	$(PYTHON) -m hohvik.sweeps

test: layout unit pending signoff

clean:
	rm -rf build spec
