KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all div8 test lock check

all: div8

div8: build/div8.spice

# abc hangs in a deep temporary directory, so yosys runs with TMPDIR=/tmp
build/div8.spice: rtl/div8.sv scripts/div8.tcl scripts/div8_spice.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/div8_yosys.log -c scripts/div8.tcl
	python3 scripts/div8_spice.py build/div8.json $(KIT_CELLS) $@

test:
	python3 -m pytest -q tests

lock: div8
	signoff sim signoff/pirl.toml loop --corner tt

check: div8 test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status
