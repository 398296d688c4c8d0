PYTHON ?= python3
CONFIG := signoff/komgatelna.toml
BUILD := build
VVP := $(BUILD)/rtl/cal_sar.vvp
STAT := $(BUILD)/rtl/cal_sar_stat.json
TT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= 8

.PHONY: all rtl model model-sweep flow logic cal-records gmid layout layout-plot test unit \
  signoff wake wake-strong wake-mismatch-cold crossings datasheet pending cpu-table clean

all: rtl

# LOGIC FOR D_COSIM
rtl: $(VVP) $(STAT)

$(VVP): rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s cal_sar_cosim rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# the cell tally feeds the logic's leakage in the wake bench's standby current
$(STAT): rtl/cal_sar.sv
	mkdir -p $(dir $@)
	yosys -q -p "read_verilog -sv rtl/cal_sar.sv; synth -top cal_sar; \
	  dfflibmap -liberty $(TT_LIB); abc -liberty $(TT_LIB); opt_clean; \
	  tee -q -o $@ stat -json" > $(BUILD)/rtl/synth.log

# VERILOG-A MODEL
OSDI := $(BUILD)/model/komgatelna.osdi
model: $(OSDI)

$(OSDI): model/komgatelna.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# LOGIC BENCH AND FLOW
# Each bench builds its own simulation images and runs the stock flow in its own folder.
logic:
	signoff sim $(CONFIG) logic --out $(BUILD)/logic

flow:
	signoff sim $(CONFIG) flow --out $(BUILD)/flow

# CALIBRATION RECORDS, IN DOC/CALIBRATION_RECORDS.MD
# the model bench fits the model at each corner, then cal_sar calibrates against it
cal-records: rtl layout model
	$(PYTHON) scripts/cal_records.py --out $(BUILD)/cal-records

# MODEL SWEEP, RECORDED IN DOC/MODEL_RECORDS.MD
# the model bench fits each corner, then the model runs all 16 codes with that corner's card
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
model-sweep: rtl layout model
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j $(CORES) \
	  --out $(BUILD)/model-sweep
	$(PYTHON) model/sweep.py $(BUILD)/model-sweep/spec/model doc/model_sweep.png

# GM/ID CURVES
gmid:
	mkdir -p $(BUILD)/char
	cd $(BUILD)/char && ngspice -b ../../char/gmid.sp > gmid.log
	$(PYTHON) scripts/gmid_plot.py $(BUILD)/char doc/gmid.png

# CORE LAYOUT
# the kit's KLayout Python; the script takes under a second, so it always runs
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	mkdir -p $(BUILD)/layout
	$(KLAYOUT_PYTHON) layout/core.py $(BUILD)/layout/core.gds

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/render.py $(BUILD)/layout/core.gds doc/core.png $(PDK_ROOT)

# TESTS
unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff pending

# RUN TIME BY BENCH, FROM THE LOGS OF THE LAST SIGNOFF RUN
cpu-table:
	$(PYTHON) scripts/ci_cpu.py $(patsubst signoff/%.toml,$(BUILD)/signoff/%,$(CONFIGS))

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

# MAIN JOB: WHOLE CIRCUIT AT TT
# d_cosim loads the compiled logic, and every bench simulates the extracted core
wake: rtl layout
	signoff sim $(CONFIG) wake --corner tt --samples 0

# STRONG SIGNAL, RECORDED IN THE README
# -20 dBm (EMF amplitude 63.2 mV) through calibration and operation, then calibration at
# -20 dBm and operation at -40 dBm. A missed row is a recorded result here, so the second run
# goes ahead after a miss in the first.
STRONG_OUT ?= $(BUILD)
wake-strong: rtl layout
	-signoff sim $(CONFIG) wake --corner tt,ss_cold --samples 0 --at emf=63.2m \
	  -j $(CORES) --out $(STRONG_OUT)/wake-strong
	-signoff sim $(CONFIG) wake --corner tt,ss_cold --samples 0 --at emf_cal=63.2m \
	  -j $(CORES) --out $(STRONG_OUT)/wake-strong-cal

# MISMATCH AT SS_COLD, RECORDED IN THE README
# the whole circuit in eight fixed-seed mismatch samples at ss_cold (char/mismatch_cold.toml), the
# nominal run beside them
wake-mismatch-cold: rtl layout
	signoff sim char/mismatch_cold.toml wake --corner ss_cold --samples 8 -j $(CORES) \
	  --out $(BUILD)/wake-mismatch-cold

# CROSSINGS, RECORDED IN DOC/CROSSINGS.MD
# each block's shortest bench at the corners of char/crossings.toml, outside CI
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high
crossings: rtl layout
	signoff sim char/crossings.toml ac noise stab startup pulse comp replica \
	  --corner $(CROSSING_CORNERS) --samples 0 -j $(CORES) --out $(BUILD)/crossings

# DATASHEET PLOTS
# The sweeps at every corner and one wake run at tt, outside CI. Make expands the recipe before its
# first line runs, so the plots name the commit at the start of the run, and say so when cells or
# benches differ from it.
DATASHEET_RUNS ?= $(BUILD)/datasheet
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
DATASHEET_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- cells \
  benches || echo ', modified')
datasheet: rtl layout
	signoff sim $(CONFIG) ac noise --corner $(DATASHEET_CORNERS) --samples 0 -j $(CORES) \
	  --out $(DATASHEET_RUNS)/sweeps
	signoff sim $(CONFIG) wake --corner tt --samples 0 -j $(CORES) --out $(DATASHEET_RUNS)/wake
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS)/sweeps $(DATASHEET_RUNS)/wake \
	  "commit $(DATASHEET_COMMIT)"

clean:
	rm -rf $(BUILD)
