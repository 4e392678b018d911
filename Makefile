PYTHON ?= python3
STAMP := build/.setup

.PHONY: all setup channel logic activity flow model layout extract model-params-tt scan-tt test lane-tt blocks-tt scan-plots scan-edges signoff pending clean

all: channel logic model layout extract

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

# CHANNEL
# signoff's rebuilt check compares the fresh fit with the committed netlist.
channel: $(STAMP)
	mkdir -p build/channel
	$(PYTHON) channel/make_channel.py --out build/channel/channel.spice

# LOGIC
# Verilator binaries of the training and jitter-tolerance harnesses and the self-checking bench,
# the Icarus reset test with its list of every flop, and a synthesis of rx_logic for sky130hd that must hold no latch.
LOGIC_RTL := $(wildcard rtl/*.sv)
MODEL_SV ?= $(wildcard model/*.sv)
LOGIC_OUT := build/logic
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
VERILATOR_FLAGS := --binary --timing --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style

logic: $(LOGIC_OUT)/train/Vtrain $(LOGIC_OUT)/jtol/Vjtol $(LOGIC_OUT)/tb/Vlogic_tb $(LOGIC_OUT)/reset/reset_tb.vvp $(LOGIC_OUT)/synth/rx_logic.v

$(LOGIC_OUT)/train/Vtrain: tb/train.sv $(LOGIC_RTL) $(MODEL_SV)
	@test -n "$(MODEL_SV)" || { echo "no lane model in model/"; exit 1; }
	mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) --top-module train -Mdir $(LOGIC_OUT)/train -o Vtrain tb/train.sv $(LOGIC_RTL) $(MODEL_SV)

$(LOGIC_OUT)/jtol/Vjtol: tb/jtol.sv $(LOGIC_RTL) $(MODEL_SV)
	@test -n "$(MODEL_SV)" || { echo "no lane model in model/"; exit 1; }
	mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) --top-module jtol -Mdir $(LOGIC_OUT)/jtol -o Vjtol tb/jtol.sv $(LOGIC_RTL) $(MODEL_SV)

$(LOGIC_OUT)/tb/Vlogic_tb: tb/logic_tb.sv $(LOGIC_RTL) $(MODEL_SV)
	@test -n "$(MODEL_SV)" || { echo "no lane model in model/"; exit 1; }
	mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) --top-module logic_tb -Mdir $(LOGIC_OUT)/tb -o Vlogic_tb tb/logic_tb.sv $(LOGIC_RTL) $(MODEL_SV)

$(LOGIC_OUT)/reset/flops.svh: tb/reset_flops.py $(LOGIC_RTL)
	mkdir -p $(@D)
	$(PYTHON) tb/reset_flops.py $@ $(SKY130_LIB) $(LOGIC_RTL)

$(LOGIC_OUT)/reset/reset_tb.vvp: tb/reset_tb.sv $(LOGIC_OUT)/reset/flops.svh $(LOGIC_RTL)
	mkdir -p $(LOGIC_OUT)/reset
	iverilog -g2012 -s reset_tb -I $(LOGIC_OUT)/reset -o $@ tb/reset_tb.sv $(LOGIC_RTL)

$(LOGIC_OUT)/synth/rx_logic.v: $(LOGIC_RTL)
	mkdir -p $(LOGIC_OUT)/synth
	yosys -q -l $(LOGIC_OUT)/synth/yosys.log -p "read_liberty -lib $(SKY130_LIB); read_slang $(LOGIC_RTL) --top rx_logic; \
	  synth -top rx_logic -flatten; select -assert-none t:\$$*latch* t:\$$_DLATCH* t:\$$_SR_*; \
	  dfflibmap -liberty $(SKY130_LIB); abc -liberty $(SKY130_LIB); opt_clean; \
	  select -assert-none t:\$$*; check -assert; tee -o $(LOGIC_OUT)/synth/stat.txt stat -liberty $(SKY130_LIB); \
	  write_verilog -noattr $(LOGIC_OUT)/synth/rx_logic.v.tmp"
	mv $(LOGIC_OUT)/synth/rx_logic.v.tmp $@

# ACTIVITY RECORD
# The logic bench's case relock_step, recorded from reset to the end of a window of locked traffic
# before its phase step. The flow replays it on the routed netlist for the power report at tt.
ACTIVITY_CASE := relock_step
ACTIVITY_RECORD := $(LOGIC_OUT)/activity/locked.txt

activity: $(ACTIVITY_RECORD)

$(ACTIVITY_RECORD): $(LOGIC_OUT)/tb/Vlogic_tb model/params_tt.txt flow/record_activity.py benches/logic.py
	mkdir -p $(@D)
	$(PYTHON) flow/record_activity.py --case $(ACTIVITY_CASE) $@

# LOGIC FLOW
# The kit's stock OpenROAD flow on rx_logic for sky130hd, then one sign-off timing session a
# Liberty corner, all under build/flow. It is not part of all.
flow: $(ACTIVITY_RECORD)
	flow/run.sh build/flow

# MODEL
# Verilator binaries of the model's harnesses: the slicer-input eye, the ring, the slicers,
# the lane with fixed codes and the monitor slicer against data slicer 0. The package comes
# first, as Icarus needs it.
MODEL_SOURCES := model/model_params.sv model/tx_model.sv model/channel_frontend.sv model/slicer_model.sv \
  model/delay_model.sv model/ring_model.sv model/demux_model.sv model/lane_model.sv
MODEL_OUT := build/model
MODEL_BUILD = mkdir -p $(@D) && verilator --binary --timing --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
  --top-module $(basename $(notdir $<)) -Mdir $(@D) -o $(@F) $(MODEL_SOURCES) $<

model: $(MODEL_OUT)/eye/Veye_tb $(MODEL_OUT)/ring/Vring_tb $(MODEL_OUT)/slicer/Vslicer_tb $(MODEL_OUT)/lane/Vlane_tb \
  $(MODEL_OUT)/monitor/Vmonitor_tb

$(MODEL_OUT)/eye/Veye_tb: model/harness/eye_tb.sv $(MODEL_SOURCES)
	$(MODEL_BUILD)

$(MODEL_OUT)/ring/Vring_tb: model/harness/ring_tb.sv $(MODEL_SOURCES)
	$(MODEL_BUILD)

$(MODEL_OUT)/slicer/Vslicer_tb: model/harness/slicer_tb.sv $(MODEL_SOURCES)
	$(MODEL_BUILD)

$(MODEL_OUT)/lane/Vlane_tb: model/harness/lane_tb.sv $(MODEL_SOURCES)
	$(MODEL_BUILD)

$(MODEL_OUT)/monitor/Vmonitor_tb: model/harness/monitor_tb.sv $(MODEL_SOURCES)
	$(MODEL_BUILD)

# LAYOUT
# The TIA and the slicer drawn with klayout.db on shared primitives, and a picture of each.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/tia.gds build/layout/tia.png build/layout/slicer.gds build/layout/slicer.png

build/layout/%.gds: layout/%.py layout/sky130_draw.py
	mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/$*.py $@

build/layout/%.png: build/layout/%.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

# SLICER EXTRACTION
# Magic keeps each of the DAC's 1346 drawn units as a device of its own, so the simulated slicer is
# its extraction with every set of parallel units merged into one m= device and every capacitor kept.
extract: build/extracted/slicer_merged.spice

# signoff extract copies the configuration's own extracted netlist when it names one, so Magic's
# extraction is taken through a copy of the configuration without that key.
build/extracted/slicer_merged.spice: build/layout/slicer.gds cells/slicer.spice layout/merge_units.py signoff/slicer.toml
	mkdir -p build/extract
	grep -v '^extracted = ' signoff/slicer.toml > build/extract/slicer.toml
	signoff extract build/extract/slicer.toml slicer
	$(PYTHON) layout/merge_units.py build/extracted/slicer.spice $@

# TYPICAL MODEL PARAMETERS
# The logic bench runs on model/params_tt.txt, which a blocks run at tt fits and this target copies.
model-params-tt: $(STAMP) channel logic model layout extract
	signoff sim signoff/lane.toml blocks --corner tt
	$(PYTHON) benches/rxbench/model_fit.py --typical model/params_tt.txt --run build/signoff/lane.sim.blocks/spec/blocks/tt

# MARGIN SCAN
# The scan and a grid of points on the typical model, at the CTLE codes of its pulses. The grid
# takes about 6 minutes of CPU.
CTLE_TT = $(shell awk '$$1 == "ctle" {print "+ctle1=" $$2, "+ctle2=" $$3}' model/params_tt.txt)

scan-tt: logic
	mkdir -p build/scan
	build/logic/train/Vtrain +verilator+quiet +params=$(CURDIR)/model/params_tt.txt $(CTLE_TT) \
	  +scan_grid=build/scan/grid_tt.csv > build/scan/scan_tt.txt
	cat build/scan/scan_tt.txt

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

lane-tt: $(STAMP) channel logic model layout extract
	signoff sim signoff/lane.toml lane --corner tt

blocks-tt: $(STAMP) channel logic model layout extract
	signoff sim signoff/lane.toml blocks --corner tt

# MARGIN SCAN
# Both targets start from the folder of an earlier lane run at tt and are not part of CI. The plots
# come from its model, and the edge points run the transistor lane six times, about 40 minutes each.
RUN ?= build/signoff/lane.sim.lane/spec/lane/tt
JOBS ?= 1
GRID_TRIM_STEP ?= 4
GRID_DELAY_STEP ?= 4

scan-plots: $(STAMP) logic model
	$(PYTHON) doc/plots/scan.py $(RUN) --grid-steps $(GRID_TRIM_STEP) $(GRID_DELAY_STEP)

scan-edges: $(STAMP) channel logic
	$(PYTHON) benches/scan_edges.py $(RUN) build/scan_edges --jobs $(JOBS)

signoff: $(STAMP) channel logic model layout extract
	signoff run signoff/lane.toml
	signoff run signoff/tia.toml
	signoff run signoff/slicer.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
