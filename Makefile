# Huskel VCO macro
SIGNOFF ?= signoff
CONFIG := signoff/huskel.toml

.PHONY: all layout extracted picture sim test measure-test signoff pending crossings clean

all: layout measure-test

# Drawn core, into build/layout (never committed)
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout:
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@! grep -B5 "^Error parsing\|drop clash" build/layout.log
	$(PYTHON_EXE) layout/extblock.py build/layout/core.gds

# Magic's netlist of the core with fingers and segments merged, which the
# core's checks simulate
extracted: layout
	$(SIGNOFF) extract signoff/core.toml core -D merged=
	tclsh layout/merge.tcl build/extracted/core.spice build/extracted/core_merged.spice

# Picture of the drawn core for the documents
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/core_layout.png

sim: extracted
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

# Each block's shortest benches at the crossing corners, outside CI
CROSSINGS := ss_bcs_cold ff_wcs_cold ff_hot_low
CROSSING_BENCHES ?= startup band
crossings:
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
	done; done

measure-test:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Every configuration runs, pending is printed whatever the verdicts, and the
# first failing verdict's exit status is kept
CONFIGS := signoff/huskel.toml signoff/core.toml
test: extracted measure-test
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || { code=$$?; [ $$status -ne 0 ] || status=$$code; }; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
