# Huskel VCO macro
SIGNOFF ?= signoff
CONFIG := signoff/huskel.toml

.PHONY: all sim test measure-test signoff pending clean

all: measure-test

sim:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

measure-test:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# pending is printed whatever the verdict, and the verdict's exit status is kept
test: measure-test
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
