# isalow build

PDK_ROOT ?= $(error PDK_ROOT is not set)
YOSYS ?= yosys
PYTHON ?= python3
KLAYOUT ?= klayout
# a Python that imports the klayout module, for the layout pictures
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(error KLAYOUT_PYTHON is not set: give a Python with the klayout module))
BUILD ?= build

STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIBERTY = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

SEQUENCER_RTL = rtl/isalow_sequencer.sv
SEQUENCER = $(BUILD)/rtl/isalow_sequencer

MARCH_RTL = rtl/isalow_march.sv
MARCH_ENGINE = $(BUILD)/rtl/isalow_march

STIMULI = pattern read_access rbl_leak standby supply reset hold reset_pulse setup_hold march
STIMULUS_FILES = $(STIMULI:%=$(BUILD)/stim/%.inc)

.PHONY: all clean test crossings layout-png setup-hold cell-plots model-records march pattern-0v8 read-mismatch \
	engine-bench engine-netlist-bench engine-flow

ARRAY_GDS = $(BUILD)/gds/isalow_array.gds

SPLIT_TOP = $(BUILD)/stim/isalow_split.spice

all: $(SEQUENCER).spice $(MARCH_ENGINE).v $(STIMULUS_FILES) $(SPLIT_TOP) $(ARRAY_GDS)

# Sequencer
$(SEQUENCER).json: $(SEQUENCER_RTL) scripts/synth_sequencer.tcl
	mkdir -p $(dir $@)
	$(YOSYS) -q -w "Latch inferred" -l $(SEQUENCER).log -c scripts/synth_sequencer.tcl -- $(SEQUENCER_RTL) $(STDCELL_LIBERTY) $(SEQUENCER)

$(SEQUENCER).spice: $(SEQUENCER).json scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py $< $(STDCELL) $@

# March engine of the 64-word bank: its synthesis, its testbench on the bank model (RTL, then the mapped netlist on
# the kit's cell models with the netlist's reset test), and the stock flow
$(MARCH_ENGINE).v: $(MARCH_RTL) scripts/synth_march.tcl
	mkdir -p $(dir $@)
	$(YOSYS) -q -l $(MARCH_ENGINE).log -c scripts/synth_march.tcl -- $(MARCH_RTL) $(STDCELL_LIBERTY) $(MARCH_ENGINE)

engine-bench:
	mkdir -p $(BUILD)
	sh benches/march.sh | tee $(BUILD)/engine_bench.txt
	grep -q '^march_failures = 0$$' $(BUILD)/engine_bench.txt && grep -q '^faults_missed = 0$$' $(BUILD)/engine_bench.txt

engine-netlist-bench: $(MARCH_ENGINE).v
	NETLIST=1 sh benches/march.sh | tee $(BUILD)/engine_netlist_bench.txt
	grep -q '^march_failures = 0$$' $(BUILD)/engine_netlist_bench.txt
	grep -q '^faults_missed = 0$$' $(BUILD)/engine_netlist_bench.txt
	sh benches/netlist_reset.sh march

engine-flow: $(MARCH_ENGINE).v
	bash scripts/flow_march.sh

# Bench inputs
$(BUILD)/stim/%.inc: scripts/gen_stimulus.py measure/sequence.py
	$(PYTHON) scripts/gen_stimulus.py $* $@

# The macro top with a supply pair for each block group, for the supply bench
$(SPLIT_TOP): spice/isalow.spice scripts/split_supplies.py
	$(PYTHON) scripts/split_supplies.py $< $@

# Crossing corners, outside sign-off, three runs at a time. The table is written even when runs fail.
crossings: all
	mkdir -p $(BUILD)/crossings
	$(PYTHON) scripts/crossings_table.py commands $(BUILD)/crossings | xargs -P 3 -I{} sh -c '{}'; \
	status=$$?; $(PYTHON) scripts/crossings_table.py table $(BUILD)/crossings doc/crossings.rst && exit $$status

# Setup and hold at every corner, outside sign-off, three runs at a time. The tables are written even when runs fail.
setup-hold: all
	mkdir -p $(BUILD)/setup_hold
	$(PYTHON) scripts/setup_hold_table.py commands $(BUILD)/setup_hold | xargs -P 3 -I{} sh -c '{}'; \
	status=$$?; $(PYTHON) scripts/setup_hold_table.py table $(BUILD)/setup_hold model/setup_hold.csv doc/setup_hold.rst \
	&& exit $$status

# Long macro runs outside sign-off: the march at every corner, the 0.8 V pattern beside tt and the read bench under
# mismatch. Each target runs its group, LONG_JOBS at a time, and rewrites the datasheet's tables from every run found.
LONG_JOBS ?= 4
LONG_RUNS = $(BUILD)/long_runs
march pattern-0v8 read-mismatch: all
	mkdir -p $(LONG_RUNS)
	$(PYTHON) scripts/long_runs.py commands $(subst -,_,$@) $(LONG_RUNS) | xargs -P $(LONG_JOBS) -I{} sh -c '{}'; \
	status=$$?; $(PYTHON) scripts/long_runs.py table $(LONG_RUNS) doc/datasheet.md && exit $$status

# Bit cell plots for the datasheet, from fresh runs at 0.9 V, three at a time
cell-plots:
	rm -rf $(BUILD)/cell_plots
	mkdir -p $(BUILD)/cell_plots
	$(PYTHON) scripts/plot_cell.py commands $(BUILD)/cell_plots | xargs -P 3 -I{} sh -c '{}'
	$(PYTHON) scripts/plot_cell.py plots $(BUILD)/cell_plots doc

# Drawn array
$(ARRAY_GDS): scripts/array_layout.py
	mkdir -p $(dir $@)
	rm -f $@
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd output=$@ -r scripts/array_layout.py
	test -s $@

# Layout pictures for the documents, committed and not rebuilt by all
layout-png: $(ARRAY_GDS) scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(ARRAY_GDS) doc

# Model records: fitted parameters at every corner, access against supply from 0.8 to 1.4 V, and its plot with the
# transistor figures of the model bench runs in SIGNOFF_RESULTS (one folder of a sign-off run, or one model bench run
# a corner). MODEL_RUNS, if given, names model bench runs whose fits are taken in place of new block runs.
SIGNOFF_RESULTS ?= $(BUILD)/signoff/isalow
MODEL_RUNS ?=
model-records: all
	$(PYTHON) scripts/model_records.py params $(BUILD)/records $(MODEL_RUNS)
	$(PYTHON) scripts/model_records.py sweep $(BUILD)/records
	$(PYTHON) scripts/plot_model.py doc/model_sweep.csv doc/plot_access.png $(SIGNOFF_RESULTS)

test:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest klayout matplotlib
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
