SHELL := /bin/bash
CONFIG := signoff/imarc.toml
RTL := rtl/imarc_cal.sv rtl/imarc_cal_cosim.sv
VVP := build/rtl/imarc_cal.vvp

.PHONY: all rtl function unit test crossings contribution chopped temperature plots layout extract model records clean

all: function

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# whole circuit at typical, calibrated by its logic
function: rtl extract
	signoff sim $(CONFIG) function --corner typical

unit:
	python3 -m pytest -q tests

# what CI runs: the configurations side by side, each into its own log, printed in turn
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: rtl unit extract
	@mkdir -p build/runs; rm -f build/runs/*
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/runs/$$name.log; \
		test "$$(cat build/runs/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# short benches at the crossings of the ranges, outside CI: fast and hot at the low supply,
# slow and cold at the high supply, then slow transistors with low passives and fast ones with
# high passives
crossings: rtl extract
	signoff sim $(CONFIG) mismatch stability --samples 0 --corner fast_hot --at vdd=1.62
	signoff sim $(CONFIG) mismatch stability --samples 0 --corner slow_cold --at vdd=1.98
	signoff sim crossings/imarc_crossings.toml mismatch stability saturation --samples 0 \
		--corner slow_low_passives,fast_high_passives

# recorded runs outside CI at slow_cold: the chopped transient on three seeds against the two chop
# states' operating points, and six seeds calibrated at -20 C and read at 85 C
chopped: rtl extract
	signoff sim records/imarc_records.toml chopped --corner slow_cold --samples 3 --out build/chopped

temperature: rtl extract
	signoff sim $(CONFIG) drift --corner slow_cold --samples 6 --out build/temperature

# zero spread at slow_cold over 40 seeds, one part's mismatch at a time, outside CI
contribution:
	python3 tools/contribution.py slow_cold

# the model with the transistors' parameters at typical, then its demonstration and the long records
PARAMS := build/model/spec/model/typical/imarc.params
MODEL := rtl/imarc_cal.sv model/imarc.sv

model: rtl extract
	signoff sim $(CONFIG) model --corner typical --out build/model
	iverilog -g2012 -o build/model/demo.vvp $(MODEL) model/demo_tb.sv
	vvp -n build/model/demo.vvp +imarc_params=$(PARAMS)

records: model
	python3 tools/records.py $(PARAMS) build/records

# datasheet curves from the logs of the last full run, and the core's layout; RUN names that run,
# for example make plots RUN="CI run on commit 2651111, core extracted"
plots: layout
	@test -n "$(RUN)" || { echo 'give RUN="..." to name the run on the plots' >&2; exit 1; }
	python3 tools/plots.py build/signoff/imarc/spec doc/plots "$(RUN)"
	$(PYTHON_EXE) tools/layout_png.py build/layout/core/core.gds doc/plots/core_layout.png

# drawn core: each cell's GDS and Magic DRC, then the core's, in build/layout; LVS and the kit's
# DRC deck run in signoff/core.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := loop array sinks mirror
layout: build/layout/core/core.gds

build/layout/core/core.gds: layout/lib.tcl layout/core.tcl $(CELLS:%=layout/%.tcl)
	for cell in $(CELLS) core; do \
		$(MAGIC) layout/$$cell.tcl && test -f build/layout/$$cell/$$cell.clean || exit 1; \
	done

# the core's netlist that imarc.toml simulates: Magic's extraction (signoff extract, which also
# matches it against spice/core.spice), with each transistor's fingers merged into one instance
extract: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core/core.gds spice/core.spice tools/merge_fingers.py
	signoff extract signoff/core.toml core
	python3 tools/merge_fingers.py build/extracted/core.spice spice/core.spice $@

clean:
	rm -rf build
