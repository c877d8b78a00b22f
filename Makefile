CONFIG := signoff/frolc.toml
CORE_CELLS := frolc_coil frolc_cmsense frolc_core frolc_varactor frolc_bank frolc_nbias frolc_pbias frolc_buffer frolc_peakdet
CORNERS := tt,ss_hot,ss_cold,ff_cold
export TMPDIR := /tmp
# the venv that scripts/setup.sh makes, where there is one
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

DRAWN := frolc_core frolc_varactor frolc_bank frolc_nbias frolc_pbias

.PHONY: all setup logic flow layout extract picture test whole signoff sweep-bands sweep-trip tones tones-check clean

all: logic

setup:
	bash scripts/setup.sh

# LOGIC
logic: build/logic/frolc_logic.spice

build/logic/frolc_counter.v: rtl/frolc_counter.sv scripts/synth.tcl
	yosys -q -c scripts/synth.tcl

build/logic/frolc_logic.spice: build/logic/frolc_counter.v scripts/logic_spice.py
	python3 scripts/logic_spice.py

# the counter through the stock OpenROAD flow, in build/flow
flow:
	scripts/flow.sh

# LAYOUT
# every drawn leaf, one GDS each in build/layout
layout:
	python3 layout/frolc_layout.py

# Magic's extraction of each drawn leaf, with its parallel devices merged for the benches
extract: layout
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell && \
	  python3 scripts/merge_parallel.py build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done

picture: layout
	python3 layout/render.py

# TESTS
test:
	python3 -m pytest -q tests
	scripts/logic_bench.sh

# MAIN JOB: the whole circuit at typical
whole: logic extract
	signoff sim $(CONFIG) whole --corner tt

signoff: logic extract
	signoff run $(CONFIG)

# LONG SWEEPS
sweep-bands:
	signoff sim sweeps/frolc_sweeps.toml bands --corner $(CORNERS) -j 4

sweep-trip:
	signoff sim sweeps/frolc_sweeps.toml trip --corner $(CORNERS) -j 4

# 1 MHz tone injections into the oscillating VCO, three ngspice runs at a time per corner
tones: export FROLC_JOBS := 3
tones:
	signoff sim sweeps/frolc_sweeps.toml tones --corner tt,ss_hot -j 2

# the FM model alone against tones recorded by make tones, whose corner folders are in TONES
tones-check: export FROLC_TONES := $(abspath $(TONES))
tones-check:
	test -n "$(TONES)"
	signoff sim sweeps/frolc_sweeps.toml tones --corner tt,ss_hot -j 2

clean:
	rm -rf build
