PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

MODULES := cal_search code_map cal_sequencer dac_digital
RTL := $(MODULES:%=rtl/%.sv)

# the kit's standard cells, of which dac_digital instantiates the clock gate
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELL_MODELS := -l $(CELLS)/verilog/primitives.v -l $(CELLS)/verilog/sky130_fd_sc_hd.v
LIBERTY_TT := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RUN_DIR := $(BUILD)/signoff/dac.sim.function/spec/function/tt_sample_1

.PHONY: all build rtl synth run test pytest signoff logic-bench dead-cell comparator-offset model-plots flow flow-image clean

all: build

build: rtl synth layout

# compiled logic benches
rtl: $(BUILD)/rtl/cal_search_tb.vvp $(BUILD)/rtl/code_map_tb.vvp $(BUILD)/rtl/dac_digital_tb.vvp

$(BUILD)/rtl/cal_search_tb.vvp: rtl/cal_search.sv tb/cal_search_tb.sv
$(BUILD)/rtl/code_map_tb.vvp: rtl/code_map.sv tb/cal_search_tb.sv
$(BUILD)/rtl/dac_digital_tb.vvp: $(RTL) tb/dac_digital_tb.sv

$(BUILD)/rtl/%.vvp:
	mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I tb -s $* -o $@ $^ $(CELL_MODELS)

# synthesis check of every module, no latch allowed
synth: $(MODULES:%=$(BUILD)/synth/%.json)

$(BUILD)/synth/%.json: $(RTL)
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/$*.log -p "read_liberty -lib $(LIBERTY_TT); read_slang $(RTL) --top $*; synth -top $*; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat; write_json $@"

logic-bench: rtl
	@$(PYTHON) tb/run_logic.py

# signoff sim takes no single sample, so the row's two samples run and the first is shown
run: build
	$(SIGNOFF) sim signoff/dac.toml function --corner tt --samples 2
	$(PYTHON) benches/plot_staircase.py $(RUN_DIR) doc/staircase.png
	@echo "map of sample 1: $$(cat $(RUN_DIR)/map.txt)"
	@grep -h "agree_lsb" $(RUN_DIR)/command.log

# reset recovery after a dead cell, at every corner; not part of CI
dead-cell:
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/dac.toml dead_cell --corner $$corner; done

# comparator offsets to 4 nA over ten samples at tt, two runs at a time; not part of CI
comparator-offset:
	$(SIGNOFF) sim signoff/dac.toml comparator_offset --corner tt --samples 10 -j 2

# folders that each hold a command.log of the model bench at tt, ss_cold and ff_hot
MODEL_LOGS ?= $(BUILD)/model_logs

# the model plots of the datasheet, from kept logs of the model bench
model-plots:
	$(PYTHON) benches/plot_model.py doc tt $(MODEL_LOGS)/tt ss_cold $(MODEL_LOGS)/ss_cold ff_hot $(MODEL_LOGS)/ff_hot

# the stock OpenROAD flow of the logic
# The top and its files are set here alone. The bench passes a run folder of its own.
FLOW_TOP ?= dac_digital
FLOW_RTL ?= rtl/cal_search.sv rtl/cal_sequencer.sv rtl/code_map.sv rtl/dac_digital.sv
FLOW_RUN ?= $(BUILD)/flow/$(FLOW_TOP)

flow:
	flow/run.sh $(FLOW_TOP) $(FLOW_RUN) $(FLOW_RTL)
	@$(PYTHON) flow/figures.py $(FLOW_RUN) $(FLOW_TOP)

# the committed picture of the routed block
flow-image:
	$(PYTHON_EXE) flow/image.py $(FLOW_RUN) $(FLOW_TOP) doc/flow.png

# the MSB array's GDS, drawn by Magic in batch
.PHONY: layout
layout:
	rm -f $(BUILD)/layout/dac_msb_array.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_msb_array.tcl < /dev/null
	test -s $(BUILD)/layout/dac_msb_array.gds

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any failure decides the exit status
CONFIGURATIONS := $(sort $(wildcard signoff/*.toml))
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGURATIONS))
MAIN_CONFIGURATION := signoff/dac.toml
SIDE_CONFIGURATIONS := $(filter-out $(MAIN_CONFIGURATION),$(CONFIGURATIONS))

# The other configurations run beside dac.toml on a quarter of the cores, because the six function
# runs of dac.toml end last and leave the other cores idle for their last quarter hour. Each log is
# printed once every run has ended.
signoff:
	mkdir -p $(BUILD)/logs
	rm -f $(BUILD)/logs/*.log $(BUILD)/logs/*.status
	side=$$(( $$(nproc) / 4 )); [ $$side -ge 1 ] || side=1; \
	( for configuration in $(SIDE_CONFIGURATIONS); do \
	    name=$$(basename $$configuration .toml); \
	    $(SIGNOFF) run -j $$side $$configuration > $(BUILD)/logs/$$name.log 2>&1; \
	    echo $$? > $(BUILD)/logs/$$name.status; \
	  done ) & \
	side_runs=$$!; \
	name=$$(basename $(MAIN_CONFIGURATION) .toml); \
	$(SIGNOFF) run $(MAIN_CONFIGURATION) > $(BUILD)/logs/$$name.log 2>&1; \
	echo $$? > $(BUILD)/logs/$$name.status; \
	wait $$side_runs; \
	status=0; \
	for configuration in $(CONFIGURATIONS); do \
	  name=$$(basename $$configuration .toml); \
	  cat $(BUILD)/logs/$$name.log; \
	  [ "$$(cat $(BUILD)/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "$$configuration ended with a failure"; status=1; }; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: build pytest signoff

clean:
	rm -rf $(BUILD)
