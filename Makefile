ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
COSIM_DIR := $(ROOT)/build/cosim
COSIM_RTL_empac_cal_cosim := $(ROOT)/rtl/empac_cal_cosim.v $(ROOT)/rtl/empac_cal.sv
COSIM_RTL_empac_logic_cosim := $(ROOT)/rtl/empac_logic_cosim.v $(ROOT)/rtl/empac_logic.sv \
  $(ROOT)/rtl/empac_scan.sv $(ROOT)/rtl/empac_cal.sv
MODEL_DIR := $(ROOT)/build/model
MODEL_SOURCES := $(ROOT)/model/empac_model_bench.sv $(ROOT)/model/empac_model.sv $(ROOT)/rtl/empac_cal.sv

# Magic is killed by signal 11 during extraction when HOME is unset, so it gets a folder here.
ifeq ($(HOME),)
export HOME := $(ROOT)/build/home
$(shell mkdir -p $(HOME))
endif

.PHONY: all deps cosim model layout stimuli test channel crossed mismatch model-draws model-codes offset-spread mux pictures clean logic reset flow
.PHONY: datasheet datasheet-plots datasheet-trip datasheet-trim datasheet-delay datasheet-noise datasheet-model

BLOCKS := preamp latch trim_dac threshold_ladder cal_switch input_mux
LEVELS := comparator empac
LAYOUT_DIR := $(ROOT)/build/layout

all: cosim model layout

layout: $(foreach cell,$(BLOCKS) $(LEVELS),$(LAYOUT_DIR)/$(cell).gds) $(LAYOUT_DIR)/empac.lef

cosim: $(COSIM_DIR)/empac_cal_cosim.so $(COSIM_DIR)/empac_logic_cosim.so

model: $(MODEL_DIR)/empac_model_bench

deps:
	python3 -m pip install -q -r requirements.txt

# TESTS
test: deps all
	python3 -m pytest -q tests

# CHANNEL AT TT
channel: deps all
	signoff sim signoff/empac.toml classify --corner tt

# CALIBRATION LOGIC
# The logic bench, the reset test and the flow each build from the tree in their own run folder.
logic reset flow: deps
	signoff sim signoff/empac.toml $@ --corner tt --out build/$@

# RUNS OUTSIDE CI
# Each bench's shortest run at the crossed corners, and the trip bench on 16 more mismatch
# samples at each extreme corner with seeds other than the locked ones.
JOBS ?= $(shell nproc)
CROSSED := ff_cold,ss_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_rc_low,ff_hot_rc_high
MISMATCH_SEED ?= 7

# signoff sim judges the power row at every corner it is given, where the specification sets it at
# tt alone, so the verdict is the table's: it fails when any other row is not met at a crossing or a
# figure is missing, and prints power as a figure.
crossed: deps all
	{ signoff sim crossed/empac_crossed.toml trim delay noise classify --corner $(CROSSED) -j $(JOBS) --out build/crossed || true; } | tee build/crossed.log
	python3 -m empac.crossed build/crossed.log --corners $(CROSSED)

mismatch: deps all
	signoff sim signoff/empac.toml trip --corner ss_cold,ff_hot --samples 16 --seed $(MISMATCH_SEED) -j $(JOBS) --out build/mismatch | tee build/mismatch.log

# The model bench with 10,000 draws, and with the calibrated channel searched at all 16 codes,
# at each locked corner. Each run keeps three ngspice processes busy, so the corners run one
# at a time.
MODEL_CORNERS ?= tt,ss_cold,ff_hot

model-draws: deps all
	signoff sim model/empac_model_records.toml model_draws --corner $(MODEL_CORNERS) -j 1 --out build/model-draws | tee build/model-draws.log

model-codes: deps all
	signoff sim model/empac_model_records.toml model_codes --corner $(MODEL_CORNERS) -j 1 --out build/model-codes | tee build/model-codes.log

# The input mux at the three corners: pass error, settling of a 0.9 V step and the kick into the
# newly selected recording channel, with the comparator as its load.
mux: deps all
	signoff sim $(SHEET_CONFIG) mux --corner $(SHEET_CORNERS) -j $(JOBS) --out build/mux | tee build/mux.log

# Offset before calibration at tt. The trim sweep deck searches trim code 32 alone (13 decisions,
# a last bracket of 0.015 mV) on each mismatch sample, and signoff gives the mean and sigma over
# the samples. The script adds the sigma's 95% interval, and the CPU time goes to offset-spread.time.
OFFSET_SAMPLES ?= 128
OFFSET_SEED ?= 11

offset-spread: deps all
	/usr/bin/time -f '%U user %S sys %e wall' -o build/offset-spread.time \
	  signoff sim model/empac_model_records.toml offset_spread --corner tt --samples $(OFFSET_SAMPLES) --seed $(OFFSET_SEED) -j $(JOBS) --out build/offset-spread | tee build/offset-spread.log
	python3 -m empac.spread build/offset-spread/spec/values.csv | tee -a build/offset-spread.log

# DATASHEET
# Runs for the datasheet's curves, outside CI, then the pictures in doc/. Each run leaves its
# command, commit and date in NAME.run beside its folder and its CPU time in NAME.time, and the
# pictures name them. Every run is tried, and the target fails if any run or picture failed.
SHEET := build/datasheet
SHEET_CONFIG := datasheet/empac_datasheet.toml
SHEET_CORNERS := tt,ss_cold,ff_hot

define sheet_run
rm -rf $(SHEET)/$(1) $(SHEET)/$(1).run $(SHEET)/$(1).time
mkdir -p $(SHEET)
printf 'command = %s\ncommit = %s\ndate = %s\n' '$(2)' "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')" "$$(date -u '+%Y-%m-%d %H:%M UTC')" > $(SHEET)/$(1).run
/usr/bin/time -f '%U user %S sys %e wall' -o $(SHEET)/$(1).time $(2) 2>&1 | tee $(SHEET)/$(1).log
endef

datasheet: deps all
	status=0; \
	for run in trip trim delay noise model; do $(MAKE) --no-print-directory datasheet-$$run || status=1; done; \
	$(MAKE) --no-print-directory datasheet-plots || status=1; \
	exit $$status

datasheet-plots:
	python3 -m empac.datasheet $(SHEET) doc

datasheet-trip:
	$(call sheet_run,trip,signoff sim signoff/empac.toml trip --corner tt --samples 0 --out $(SHEET)/trip)

datasheet-trim:
	$(call sheet_run,trim_sweep,signoff sim $(SHEET_CONFIG) trim_sweep --corner $(SHEET_CORNERS) -j $(JOBS) --out $(SHEET)/trim_sweep)

datasheet-delay:
	$(call sheet_run,delay_sweep,signoff sim $(SHEET_CONFIG) delay_sweep --corner $(SHEET_CORNERS) -j $(JOBS) --out $(SHEET)/delay_sweep)

datasheet-noise:
	$(call sheet_run,noise,signoff sim signoff/empac.toml noise --corner $(SHEET_CORNERS) -j $(JOBS) --out $(SHEET)/noise)

# The model bench runs three transistor decks side by side in each run, so its corners go one at a time.
datasheet-model:
	$(call sheet_run,model,signoff sim signoff/empac.toml model --corner $(SHEET_CORNERS) -j 1 --out $(SHEET)/model)

# STIMULI
# The PWL sources of the channel benches are generated and committed.
stimuli:
	python3 -m empac.stimulus benches

# vlnggen exits with status 0 even when Verilator or the compiler fails, so the
# library is checked for afterwards. Each library is built in its own empty folder
# because vlnggen refuses to run beside a stale inputs.h, and then copied up to
# build/cosim, where the decks name it.
# --x-initial-edge lets a reset that is already low at time zero act at once,
# where the two-state model would otherwise wait for the first falling clock edge.
.SECONDEXPANSION:
$(COSIM_DIR)/%.so: $$(COSIM_RTL_$$*)
	rm -rf $(COSIM_DIR)/$* $@
	mkdir -p $(COSIM_DIR)/$*
	cd $(COSIM_DIR)/$* && ngspice -- vlnggen --x-initial-edge --top-module $* $(COSIM_RTL_$*) </dev/null >vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/$*/$*.so || { cat $(COSIM_DIR)/$*/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }
	cp $(COSIM_DIR)/$*/$*.so $@

# MODEL BENCH
# The Verilator bench reads its parameters at run time, so one build serves every corner.
$(MODEL_DIR)/empac_model_bench: $(MODEL_SOURCES)
	rm -rf $(MODEL_DIR)/obj
	mkdir -p $(MODEL_DIR)
	verilator --binary --timing --top-module empac_model_bench --Mdir $(MODEL_DIR)/obj -o ../empac_model_bench $(MODEL_SOURCES) >$(MODEL_DIR)/verilator.log 2>&1 || { cat $(MODEL_DIR)/verilator.log; exit 1; }

# LAYOUT
# Each block's script writes its GDS; nothing under build/ is committed. An assembled level reads
# the GDS of the levels below it, and the macro's LEF is written from its GDS.
$(LAYOUT_DIR)/%.gds: layout/%.py layout/mosfet.py
	mkdir -p $(LAYOUT_DIR)
	python3 layout/$*.py $@

$(LAYOUT_DIR)/comparator.gds: $(foreach block,cal_switch preamp trim_dac latch,$(LAYOUT_DIR)/$(block).gds)
$(LAYOUT_DIR)/empac.gds: $(LAYOUT_DIR)/comparator.gds $(LAYOUT_DIR)/threshold_ladder.gds layout/comparator.py

$(LAYOUT_DIR)/empac.lef: $(LAYOUT_DIR)/empac.gds layout/lef.py
	python3 layout/lef.py $< $@

# Pictures of the drawn blocks for the documents, committed beside their generator.
pictures: layout
	for cell in $(BLOCKS) $(LEVELS); do python3 layout/plot.py $(LAYOUT_DIR)/$$cell.gds doc/$${cell}_layout.png; done

clean:
	rm -rf $(COSIM_DIR) $(MODEL_DIR) $(LAYOUT_DIR)
