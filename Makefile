KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN = pfd cp lf vco outbuf

.PHONY: all div8 layout macro model test lock check crossings divider-path filter-values flow records macro-offsets

all: div8 layout model

FLOW_FILES = $(addprefix scripts/flow/,config.mk div8.sdc pdn.tcl io.tcl pins.py)
FLOW_RESULTS = build/flow/results/sky130hd/div8/base

div8: build/div8.spice build/layout/div8.gds

# abc hangs in a deep temporary directory, so yosys runs with TMPDIR=/tmp
build/div8_synth.v: rtl/div8.sv scripts/div8.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/div8_yosys.log -c scripts/div8.tcl

# the openroad flow runs once, in build/flow, and its routed result is the divider's layout and netlist
build/layout/div8.gds build/div8.v &: build/div8_synth.v $(FLOW_FILES) pirl/flow.py
	python3 -m pirl.flow build

build/div8.spice: build/div8.v scripts/div8_spice.py
	python3 scripts/div8_spice.py build/div8.v $(FLOW_RESULTS)/6_final.def $(KIT_CELLS) $@

layout: $(DRAWN:%=build/layout/%.gds) build/layout/div8.gds build/layout/pirl.gds build/layout/pirl.v

# each script draws its block in the working folder and writes NAME.gds there
build/layout/%.gds: layout/%.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { echo "layout/$*.tcl wrote no $@ (see build/layout/$*.log)"; exit 1; }

# the macro places every block's layout, so it follows them; its script also writes the LEF
build/layout/pirl.gds build/layout/pirl.lef &: layout/pirl.tcl $(DRAWN:%=build/layout/%.gds) build/layout/div8.gds
	$(MAKE) macro

# the top cell alone, from the blocks' layouts as they stand, which its planted fault rebuilds
macro:
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pirl.tcl </dev/null >pirl.log 2>&1
	@test -s build/layout/pirl.gds -a -s build/layout/pirl.lef \
	  || { echo "layout/pirl.tcl wrote no pirl.gds or pirl.lef (see build/layout/pirl.log)"; exit 1; }

build/layout/pirl.v: build/layout/pirl.lef scripts/macro_stub.py
	python3 scripts/macro_stub.py build/layout/pirl.lef $@

model: build/model/pirl_model

build/model/pirl_model: model/pirl.sv
	mkdir -p build/model
	verilator --binary -O2 --top-module pirl_model --Mdir build/model -o pirl_model model/pirl.sv >build/model.log 2>&1 \
	  || { cat build/model.log; exit 1; }

test:
	python3 -m pytest -q tests

# cores for the runs outside CI, for example make records JOBS=3 beside another run
JOBS ?= $(shell nproc)

# outside ci: each block's shortest testbench and the loop at the crossings of the specified ranges
CROSSINGS = slow_cold_low_passives,slow_cold_high_supply,fast_hot_low_supply,fast_cold_high_passives
crossings: div8 layout divider-path
	signoff sim -j $(JOBS) crossings/pirl.toml loop tuning cpamp deadzone pump_range divider_count \
	  --corner $(CROSSINGS) --out build/crossings >build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

# outside ci: the drawn filter's r, c1 and c2, extracted, at the three corners, for pirl/loop.py
filter-values: layout
	signoff sim crossings/pirl.toml filter --corner tt,ss_cold,ff_hot --out build/filter \
	  >build/filter.log 2>&1; status=$$?; cat build/filter.log; exit $$status

# outside ci: the model's lock time and jitter over 20 seeds in each setting, its tuning linearity
# and a long phase-noise spectrum, on a fresh run of the model testbench at the three corners, beside
# the transistors' narrow lock from power-up at tt
RECORDS_LABEL = make records on $(shell git describe --always --dirty) of $(shell date -u +%F)
records: div8 layout model
	signoff sim -j $(JOBS) signoff/pirl.toml model --corner tt,ss_cold,ff_hot --out build/records >build/records.log 2>&1; \
	  status=$$?; cat build/records.log; [ $$status -eq 0 ] || exit $$status
	signoff sim -j $(JOBS) crossings/pirl.toml loop_narrow --corner tt --out build/records_narrow >build/records_narrow.log 2>&1; \
	  status=$$?; cat build/records_narrow.log; [ $$status -eq 0 ] || exit $$status
	python3 -m pirl.records build/records --narrow-loop build/records_narrow/spec/loop_narrow/tt --label "$(RECORDS_LABEL)"

# outside ci: the mode testbench on the macro's flat extraction at the three corners, for the
# phase offset at lock in each setting with the wiring between the blocks
macro-offsets: div8 layout
	signoff sim -j $(JOBS) crossings/macro.toml mode --corner tt,ss_cold,ff_hot --out build/macro_offsets \
	  >build/macro_offsets.log 2>&1; status=$$?; cat build/macro_offsets.log; exit $$status

# outside ci: the build's routed divider timed again at both corners, with its runs in build/flow_timing
flow: div8
	signoff sim signoff/pirl.toml flow --out build/flow_timing >build/flow_timing.log 2>&1; \
	  status=$$?; cat build/flow_timing.log; exit $$status

divider-path: div8
	sta -no_init -exit scripts/divider_path.tcl >build/divider_path.log 2>&1; \
	  status=$$?; cat build/divider_path.log; exit $$status

lock: div8
	signoff sim signoff/pirl.toml loop --corner tt

# Every configuration runs side by side from the start, each into its own log, so that the long
# runs (the loop and mode runs of pirl.toml, the macro's loop and deadzone runs) share the cores
# from the beginning; the logs are printed whole at the end, with each one's wall time. signoff
# starts pirl.toml's runs in the order of its rows, which puts the mode runs last; pirl.toml takes
# PIRL_JOBS runs at a time (more than the 8 cores of the machine that CI ran on) for its mode runs
# to start sooner.
PIRL_JOBS = 10
check: div8 layout model test
	@mkdir -p build/check; rm -f build/check/*; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=; [ $$name = pirl ] && jobs="-j $(PIRL_JOBS)"; \
	  ( start=$$(date +%s); signoff run $$jobs $$config >build/check/$$name.log 2>&1; echo $$? >build/check/$$name.status; \
	    echo "$$name: signoff run took $$(( $$(date +%s) - start )) s" >build/check/$$name.time ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/check/$$name.log; \
	  test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	cat build/check/*.time; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status
