# butterm build and checks, run from the project root

PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := signoff/receiver.toml signoff/butterm.toml
GENERATED := benches/line15mm.sp benches/prbs7_1g.sp benches/prbs7_2g.sp benches/rx_term_wiring.sp

.PHONY: all build generated layout layout-png proofs link test check crossings phase-window model-records sampler-sigma datasheet-plots clean

all: build

include mk/rx_cal.mk
include mk/model.mk
include mk/cal_flow.mk

build: rx_cal model-image generated layout

# LAYOUT
# GDS of every receiver cell, and the termination's pin wiring for the benches
layout:
	$(LAYOUT_PYTHON) layout/receiver.py build/layout

# one-device cells that prove each device kind of layout/devices.py, checked
# in DRC, LVS and extraction only, since they have no rows of their own
proofs:
	$(LAYOUT_PYTHON) layout/proofs.py build/proofs
	$(SIGNOFF) run signoff/devices.toml --only drc,lvs,pex

# pictures of the drawn receiver for the documents, whole and its active corner
layout-png: layout
	$(LAYOUT_PYTHON) doc/plot_layout.py build/layout/rx_top.gds doc/receiver_layout.png
	$(LAYOUT_PYTHON) doc/plot_layout.py build/layout/rx_top.gds doc/receiver_core.png 326 158 408 233

# GENERATED FILES
# The committed copies must equal a fresh run of their generators.
generated: layout
	mkdir -p build/generated
	$(PYTHON) benches/make_ladder.py build/generated/line15mm.sp
	PYTHONPATH=python $(PYTHON) benches/make_prbs.py --out-dir build/generated
	cp build/layout/rx_term_wiring.sp build/generated/
	for file in $(notdir $(GENERATED)); do cmp build/generated/$$file benches/$$file; done

# MAIN JOB
# the whole link at the typical corner
link: build
	$(SIGNOFF) sim signoff/butterm.toml link --corner tt

# TESTS
test: build rx_cal_lint
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# Both configurations run at once, so that the short one fills the cores that
# the long link runs leave idle; each log is printed when both have ended.
check: test
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# RECORDED RUNS
# Not part of check. Each writes its figures under build/ for doc/.
CROSSINGS := ss_hot_vtx036 ss_hot_vtx044 ff_hot_low_vdd ss_res_low_cold ff_res_high_hot
CROSSING_BENCHES := driver trim step preamp_op sampler kick
crossings: build
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			$(SIGNOFF) sim signoff/crossings.toml $$bench --corner $$corner > build/crossings/$$corner.$$bench.log || exit 1; \
		done; \
		$(SIGNOFF) sim signoff/crossings.toml offset --corner $$corner --samples 5 > build/crossings/$$corner.offset.log || exit 1; \
	done
	$(PYTHON) doc/crossings_table.py build/crossings > doc/crossings_table.rst

# link at each corner over clock phases 100 ps apart across one bit
PHASES := 0.8n,0.9n,1.0n,1.1n,1.2n,1.3n,1.4n,1.5n,1.6n,1.7n,1.8n
phase-window: build
	mkdir -p build/phase
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/butterm.toml link --corner $$corner --at clkphase=$(PHASES) > build/phase/$$corner.log || exit 1; \
		cp build/signoff/butterm.sim.link/spec/values.csv build/phase/$$corner.csv; \
	done
	$(PYTHON) doc/phase_window.py build/phase 1.7 > doc/phase_window_table.rst

# model bench at each corner, then the model's long PRBS eyes and its
# termination-code sweep from the parameters that each run wrote
MODEL_RECORDS := build/model_records
model-records: build
	mkdir -p $(MODEL_RECORDS)
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/butterm.toml model --corner $$corner > $(MODEL_RECORDS)/$$corner.log || exit 1; \
		rm -rf $(MODEL_RECORDS)/$$corner; \
		mkdir -p $(MODEL_RECORDS)/$$corner; \
		cp build/signoff/butterm.sim.model/spec/model/$$corner/params.txt \
			build/signoff/butterm.sim.model/spec/model/$$corner/step.txt \
			build/signoff/butterm.sim.model/spec/model/$$corner/step_matched.txt \
			build/signoff/butterm.sim.model/spec/model/$$corner/step_matched.log $(MODEL_RECORDS)/$$corner/; \
	done
	$(PYTHON) model/records.py build/model/model.vvp $(MODEL_RECORDS)

# offset of the two samplers alone over 20 mismatch samples at each corner, and
# their clock-to-output 10 mV either side of each sampler's own threshold; the
# bench is added to a copy of the configuration, since no row judges it
SIGMA := build/sigma
sampler-sigma: build
	mkdir -p $(SIGMA)
	cp signoff/butterm.toml $(SIGMA)/butterm.toml
	printf '\n[[bench]]\nname = "sampler_mismatch"\ndeck = "benches/sampler_mismatch.sp"\n' >> $(SIGMA)/butterm.toml
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim $(SIGMA)/butterm.toml sampler_mismatch --corner $$corner --samples 20 > $(SIGMA)/$$corner.log || exit 1; \
	done

# plots and generated tables of the datasheet, from the full run of make
# check, make model-records and make phase-window
EYE_RUN ?= build/signoff/butterm/spec/link/ss_cold_vtx_0.36
datasheet-plots:
	$(PYTHON) doc/datasheet_plots.py $(EYE_RUN) $(MODEL_RECORDS) build/phase doc/plots

clean:
	rm -rf build
