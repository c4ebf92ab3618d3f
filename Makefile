PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all unit pending signoff test clean

all:
	signoff sim signoff/hohvik.toml macro --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit pending signoff

clean:
	rm -rf build spec
