# Huskel VCO macro
SIGNOFF ?= signoff
CONFIG := signoff/huskel.toml

.PHONY: all layout extracted picture plots sim test measure-test model model-test model-curves model-supply signoff pending crossings clean

all: layout measure-test model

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

# Each block's shortest benches at the crossing corners, outside CI. Every
# bench runs at every corner even where one misses a row (clock_centre, whose
# window is the typical corner's, misses at all three), and the target fails
# at the end, naming each bench and corner whose signoff sim failed.
CROSSINGS := ss_bcs_cold ff_wcs_cold ff_hot_low
CROSSING_BENCHES ?= startup band sequence
crossings:
	@failed=""; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner || failed="$$failed $$bench/$$corner"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "crossings: signoff sim failed for$$failed"; exit 1; fi

measure-test:
	tclsh tests/all.tcl

# Real-number model, compiled alone, and its self-checking testbench on
# synthetic parameters (MODEL_PARAMETERS may name a model bench run's file)
MODEL_PARAMETERS ?= model/huskel_vco_tb.params
model: build/model/huskel_vco.vvp

build/model/huskel_vco.vvp: model/huskel_vco.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $<

build/model/huskel_vco_tb.vvp: model/huskel_vco.sv model/huskel_vco_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

build/model/driver.vvp: model/huskel_vco.sv benches/model/driver.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

model-test: build/model/huskel_vco_tb.vvp
	vvp -n $< +huskel_vco_parameters=$(MODEL_PARAMETERS)

# Records too long for CI, from the parameters that model bench runs wrote:
# every huskel_vco.params under MODEL_RUNS (signoff sim ... model --out DIR)
MODEL_RUNS ?= build/signoff
model-curves model-supply: build/model/driver.vvp
	@found=0; for parameters in $$(find $(MODEL_RUNS) -name huskel_vco.params | sort); do \
	    found=1; corner=$$(basename $$(dirname $$parameters)); \
	    tclsh benches/model/curves.tcl $(subst model-,,$@) $< $$parameters build/model/$(subst model-,,$@)_$$corner.txt || exit 1; \
	done; [ $$found = 1 ] || { echo "no huskel_vco.params under $(MODEL_RUNS)"; exit 1; }

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Every configuration runs, pending is printed whatever the verdicts, and the
# first failing verdict's exit status is kept
CONFIGS := signoff/huskel.toml signoff/core.toml
test: extracted measure-test model-test
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || { code=$$?; [ $$status -ne 0 ] || status=$$code; }; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# Datasheet plots from a sign-off run's folder, outside CI; OFFSET_RUNS are the
# --out folders of the design configuration's phase-noise runs at ss_hot
RUN ?= build/signoff/huskel
LABEL ?= run in $(RUN)
OFFSET_RUNS ?=
plots: layout
	$(MAKE) model-curves MODEL_RUNS="$(RUN)"
	tclsh doc/scripts/startup.tcl $(RUN) tt "$(LABEL)" doc/startup.png
	tclsh doc/scripts/tuning.tcl doc/tuning.png "$(LABEL)" tt $(RUN) ss_hot $(RUN) ff_cold $(RUN)
	tclsh doc/scripts/phase_noise.tcl doc/phase_noise.png "$(LABEL)" ss_hot $(RUN) $(OFFSET_RUNS)
	tclsh doc/scripts/divider.tcl $(RUN) tt "$(LABEL)" doc/divider.png
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/core_layout.png

# Synthesised band-select logic in d_cosim with the macro and the stage at tt,
# outside CI. MIXED_STOP ends the run early (320n is 300 ns from enable), to
# check the bridges and the rate before the whole search.
MIXED_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
MIXED_STOP ?=
MIXED_OUT ?= build/signoff/mixed
.PHONY: mixed
mixed:
	mkdir -p build/mixed
	TMPDIR=/tmp LIBERTY=$(MIXED_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib NETLIST=build/mixed/band_select.v \
	    yosys -q -l build/mixed/synth.log -c benches/band_select_mixed/synth.tcl
	iverilog -g2012 -s band_select_mixed -I build/mixed -o build/mixed/band_select_mixed.vvp \
	    benches/band_select_mixed/band_select_mixed.sv $(MIXED_STDCELL)/verilog/sg13g2_stdcell.v $(MIXED_STDCELL)/verilog/sg13g2_udp.v \
	    > build/mixed/iverilog.log 2>&1 || (grep -v "sorry: ifnone" build/mixed/iverilog.log; exit 1)
	$(SIGNOFF) sim benches/design.toml band_select_mixed --corner tt --out $(MIXED_OUT) $(if $(MIXED_STOP),--at t_stop=$(MIXED_STOP))
