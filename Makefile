PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY = $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BUILD = build/rtl
RTL = rtl/penflash_logic.sv

.PHONY: all rtl synth stimuli sizing drawn layout main test signoff setup logic flow plots clean

all: rtl synth stimuli layout

# LOGIC
rtl: $(BUILD)/penflash_logic_replay.vvp

# The channel benches run the logic after each transient, on its latch outputs (bench/logic_replay.py).
$(BUILD)/penflash_logic_replay.vvp: $(RTL) bench/logic/penflash_logic_replay.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s penflash_logic_replay -o $@ $^

synth: $(BUILD)/penflash_logic_cells.spice

$(BUILD)/penflash_logic.json: $(RTL) flow/synth.tcl
	mkdir -p $(BUILD)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -c flow/synth.tcl

$(BUILD)/penflash_logic_cells.spice: $(BUILD)/penflash_logic.json flow/cells_to_spice.py
	$(PYTHON) flow/cells_to_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

# STIMULI AND TABLES
# Both are committed, so these targets only confirm that the generators still give the same files.
stimuli:
	$(PYTHON) bench/stimulus.py > /dev/null
	git diff --exit-code -- bench/stimuli

sizing:
	$(PYTHON) sizing/gmid.py > /dev/null
	git diff --exit-code -- sizing/tables

# LAYOUT
# drawn: the GDS of each block and of the core. layout: then Magic's extraction of the array and
# the latch row, with their parallel fingers merged for the channel benches.
drawn:
	$(PYTHON) layout/penflash_ladder.py
	$(PYTHON) layout/penflash_array.py
	$(PYTHON) layout/penflash_latch_row.py
	$(PYTHON) layout/penflash_core.py

layout: drawn
	rm -rf build/reduced
	signoff extract layout/extract.toml penflash_array penflash_latch_row
	$(PYTHON) layout/reduce_fingers.py build/extracted/penflash_array.spice build/reduced/penflash_array.spice
	$(PYTHON) layout/reduce_fingers.py build/extracted/penflash_latch_row.spice build/reduced/penflash_latch_row.spice

# RUNS
main: all
	signoff sim signoff/penflash.toml record --corner tt --samples 0
	SIGNOFF_VDDD=1.8 $(PYTHON) bench/score.py record --table --waves build/signoff/penflash.sim.record/spec/record/tt/channel.dat

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/penflash.toml

# LOGIC BENCH AND FLOW
logic:
	$(PYTHON) bench/logic/run_logic.py

flow:
	$(PYTHON) flow/run_flow.py

# DATASHEET PLOTS
# Drawn from the run folders of the last `signoff run signoff/penflash.toml`
plots:
	$(PYTHON) doc/plots.py build/signoff/penflash

# Held-sample setup at ss_cold and ff_hot, outside CI; results in build/setup/results.md
setup: all
	$(PYTHON) bench/setup_sweep.py

clean:
	rm -rf build
