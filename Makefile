# Albrix build and test
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp


.PHONY: all test unit generated rtl layout layout-png signoff sine model agreement pending tables crossings flow flow-bench logic-bench clean

all: rtl

include rtl/rtl.mk
include benches/bench.mk

rtl: rtl-cosim bench-cosim

unit:
	$(PYTHON) -m pytest -q tests

# generated netlists and tables are committed; check they match their scripts
# (untracked counts as changed)
GENERATED := cells/albrix_adc.spice benches/adc_harness.spice \
  benches/ramp_table.sv benches/sine_table.sv benches/residual_window.sv benches/agreement_table.sv

generated:
	$(PYTHON) cells/albrix_adc.py && $(PYTHON) benches/adc_harness.py && $(PYTHON) benches/stimulus.py
	@changed=$$(git status --porcelain -- $(GENERATED)); \
	  if [ -n "$$changed" ]; then echo "$$changed"; git diff -- $(GENERATED); exit 1; fi

# the logic bench alone: albrix_logic against the model, and the reset test
logic-bench:
	signoff sim signoff/albrix.toml logic --corner tt -j 1 --out build/signoff/logic

# main job: typical-corner conversion, prints ENOB and power
sine: rtl
	signoff sim signoff/albrix.toml sine --corner tt

# model figures at typical from the model bench's block runs
model: layout
	signoff sim signoff/albrix.toml model --corner tt -j 1 --out build/signoff/model_tt

# the model against the whole converter's fine ramp at typical, on two cores
agreement: rtl layout
	signoff sim signoff/albrix.toml agreement --corner tt -j 2 --out build/signoff/ag_tt

# drawn comparator
layout: build/layout/cmp_t140.gds

build/layout/cmp_t140.gds: layout/cmp_t140.py
	$(PYTHON) layout/cmp_t140.py $@

# picture of the drawn comparator for the docs; needs KLayout
layout-png: build/layout/cmp_t140.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	  -rd gds=build/layout/cmp_t140.gds -rd png=doc/cmp_t140_layout.png -r layout/cmp_t140_png.py

# albrix_logic through the kit's stock OpenROAD flow, into build/flow
flow:
	flow/run.sh build/flow

# the flow bench alone: slack, violations, derate and the logic's power
flow-bench:
	signoff sim signoff/albrix.toml flow --out build/signoff/flow

# The converter's configuration takes every core until its planted faults start
# (signoff then makes build/signoff/albrix/faults), which leave most cores idle;
# the drawn cell's configuration starts then, or when the converter's run ends,
# and its output follows. The run times are printed whether or not the runs passed.
signoff: rtl layout
	mkdir -p build/logs; rm -rf build/signoff/albrix; \
	signoff run signoff/albrix.toml & albrix=$$!; \
	( while [ ! -d build/signoff/albrix/faults ] && kill -0 $$albrix 2>/dev/null; do sleep 10; done; \
	  signoff run signoff/cmp_t140.toml -j 4 > build/logs/signoff_cmp_t140.log 2>&1; \
	  echo $$? > build/logs/signoff_cmp_t140.status ) & cmp=$$!; \
	status=0; wait $$albrix || status=$$?; \
	$(PYTHON) benches/run_times.py build/signoff/albrix; \
	wait $$cmp; cat build/logs/signoff_cmp_t140.log; \
	[ "$$(cat build/logs/signoff_cmp_t140.status)" = 0 ] || status=1; \
	$(PYTHON) benches/run_times.py build/signoff/cmp_t140; exit $$status

# sizing tables from the kit at the four corners, run by hand and not in CI
tables:
	$(PYTHON) -m pytest -q tests/test_tables.py
	$(PYTHON) doc/tables/generate.py

# block benches at the crossing corners of benches/crossings.toml, run by hand and not in CI
# Trim runs take about 20 minutes each, so two go first and two last and the short runs share both slots between.
CROSSING_CORNERS = ss_cold_high ff_hot_low ss_cold_bcs ff_cold_wcs
CROSSING_BENCHES = ladder bias clock comparator decision kickback
CROSSING_JOBS ?= 2
CROSSING_RUNS = trim:ss_cold_bcs trim:ss_cold_high $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),$(b):$(c))) \
  trim:ff_hot_low trim:ff_cold_wcs

crossings:
	mkdir -p build/signoff/crossings
	status=0; printf '%s\n' $(CROSSING_RUNS) | tr ':' ' ' | xargs -P $(CROSSING_JOBS) -n 2 sh -c \
	  'signoff sim benches/crossings.toml $$0 --corner $$1 --out build/signoff/crossings/$$0-$$1 \
	   > build/signoff/crossings/$$0-$$1.log 2>&1 || { echo "$$0 $$1 failed"; exit 1; }' || status=$$?; \
	for run in $(subst :,-,$(CROSSING_RUNS)); do cat build/signoff/crossings/$$run.log; done; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit generated rtl-test bench-test rtl pending signoff

clean:
	rm -rf build
