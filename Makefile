# MANDOP: impulse-radar transmitter IP on SKY130.
#   make run     simulate the whole transmitter at typical and print its figures (schematic)
#   make test    the measurement tests, then `signoff run` whole on each configuration in signoff/
#   make tables  gm/ID and delay tables for sizing (build/sizing/)
#   make sizes   the sizes that the cells carry, from the tables
#   make crossings  each block's benches at the crossings outside the locked corners (doc/crossings.md)
#   make layout  the drawn cells' GDS (build/gds/) and their folded extracted netlists (build/folded/)
#   make png     the drawn cells' pictures in doc/ (generated from the built GDS)
#   make elements  the timing elements' delays over the corners, as ratios to tt (build/elements.md)
#   make records the model's records too long for CI: the peak over the code space and yield against
#                the reference current at every corner (doc/model-records.md)
#   make jitter  the model bench at tt and ff_cold, then each stage's share of the jitter estimate
#   make datasheet  the runs behind the datasheet's figures that no row judges (build/datasheet/)
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test unit signoff sizes crossings elements layout png records jitter datasheet clean
run:
	signoff sim signoff/mandop.toml tx --corner tt --samples 0

unit: tables
	$(PYTHON) -m pytest -q tests

# Each configuration is run whole; the verdict is the last line. signoff exits non-zero on FAIL.
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c -j $(JOBS); done

test: unit layout signoff

sizes: tables
	$(PYTHON) sizing/size_blocks.py

CROSSINGS := ff_hot_low_vdd ss_cold_high_vdd ss_cold_passives_low ff_hot_passives_high
crossings:
	@mkdir -p build; status=0; for c in $(CROSSINGS); do \
	  signoff sim signoff/crossings/mandop.toml tx lobe shifter bias --corner $$c --samples 0 \
	    -j 4 --out build/crossings/$$c > build/crossings.$$c.log 2>&1 || status=1; \
	  tail -n 3 build/crossings.$$c.log; done; \
	$(PYTHON) signoff/crossings/report.py build/crossings || status=1; exit $$status

ELEMENT_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_hot_low_vdd,ss_cold_high_vdd
elements: layout
	@mkdir -p build; signoff sim sizing/element.toml element --corner $(ELEMENT_CORNERS) --samples 0 \
	  -j 3 --out build/elements > build/elements.log 2>&1 || { tail -n 5 build/elements.log; exit 1; }
	$(PYTHON) sizing/elements.py build/elements.log | tee build/elements.md

RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
IREFS := 16 24
records: layout
	@mkdir -p build/records; status=0; \
	MANDOP_MODEL_RECORD=codes signoff sim signoff/mandop.toml model --corner $(RECORD_CORNERS) --samples 0 \
	  -j $(JOBS) --out build/records/codes > build/records/codes.log 2>&1 || status=1; \
	for i in $(IREFS); do MANDOP_MODEL_IREF=$${i}e-6 signoff sim signoff/mandop.toml model --corner $(RECORD_CORNERS) \
	  --samples 0 -j $(JOBS) --out build/records/iref_$$i > build/records/iref_$$i.log 2>&1 || status=1; done; \
	$(PYTHON) model/records.py build/records > doc/model-records.md || status=1; exit $$status

# the model bench's rows may miss here (jitter, yield at ff_cold); the table fails on a missing run
JITTER_CORNERS := tt ff_cold
DATASHEET := signoff/datasheet/mandop.toml
# a run that misses a row still writes its figures; a run that writes none fails
datasheet: layout
	@mkdir -p build/datasheet; status=0; \
	signoff sim $(DATASHEET) tx --corner tt --at vdd=1.75,1.85 --samples 0 -j $(JOBS) \
	  --out build/datasheet/tx_vdd > build/datasheet/tx_vdd.log 2>&1; \
	signoff sim $(DATASHEET) shifter --corner ff_cold,ff_hot --samples 0 -j $(JOBS) \
	  --out build/datasheet/shifter > build/datasheet/shifter.log 2>&1; \
	for r in tx_vdd shifter; do grep -E '^(tx|shifter) ' build/datasheet/$$r.log \
	  || { echo "datasheet: $$r wrote no figures"; status=1; }; done; exit $$status

jitter: layout
	@mkdir -p build; signoff sim signoff/mandop.toml model --corner $(shell echo $(JITTER_CORNERS) | tr ' ' ,) \
	  --samples 0 -j $(JOBS) --out build/jitter > build/jitter.log 2>&1; tail -n 4 build/jitter.log; \
	$(PYTHON) model/jitter.py table build/jitter/spec/model $(JITTER_CORNERS)

DRAWN := shifter pgen pulser term trig_rx
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/folded/%.spice)

KPYTHON ?= $(or $(PYTHON_EXE),python3)
png: $(DRAWN:%=build/gds/%.gds)
	for c in $(DRAWN); do $(KPYTHON) layout/png.py build/gds/$$c.gds doc/layout_$$c.png || exit 1; done

build/folded/%.spice: build/gds/%.gds cells/%.spice layout/extract.tcl layout/fold.py
	@mkdir -p build/folded build/layout
	CELL=$* $(MAGIC) layout/extract.tcl > build/layout/$*.extract.log 2>&1 < /dev/null || { tail -n 20 build/layout/$*.extract.log; exit 1; }
	$(PYTHON) layout/fold.py $* build/layout/$*_magic.spice cells/$*.spice $@

build/gds/%.gds: layout/%.tcl layout/shapes.tcl layout/rows.tcl layout/rows_finish.tcl
	@mkdir -p build/gds build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -n 20 build/layout/$*.log; exit 1; }

clean:
	rm -rf build

include sizing/Makefile.frag
