PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := macro/data_column.spice macro/hohvik.spice macro/hohvik_column.spice \
             benches/macro.sp benches/energy.sp benches/column.sp

.PHONY: all layout picture generate check-generated unit pending signoff test clean

all: layout generate
	signoff sim signoff/hohvik.toml macro --corner tt

# DRAWN BLOCKS
# The drawing takes under a second, so it is always redone.
layout:
	$(KLAYOUT_PYTHON) layout/replica_column.py build/gds/replica_column.gds

picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/replica_column.gds doc/replica_column.png

# ASSEMBLY NETLISTS AND DECKS
generate:
	$(PYTHON) -m hohvik.assembly macro
	$(PYTHON) -m hohvik.benches benches

# The committed netlists and decks must be what the generators write now.
check-generated:
	rm -rf build/generated && mkdir -p build/generated/macro build/generated/benches
	$(PYTHON) -m hohvik.assembly build/generated/macro
	$(PYTHON) -m hohvik.benches build/generated/benches
	for f in $(GENERATED); do diff -q $$f build/generated/$$f || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: layout check-generated unit pending signoff

clean:
	rm -rf build spec
