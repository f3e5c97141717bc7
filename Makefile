CORNER ?= tt
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

RTL := rtl/prbs_gen.sv rtl/regs.sv rtl/ser32to16.sv rtl/lane_logic.sv
BUILD := build

.PHONY: all build rtl cable test lane signoff eye train logic pnr layout datasheet sweep clean

all: build

# BUILD FROM SOURCE
build: rtl cable

rtl: $(BUILD)/cosim/lane_cosim.vvp $(BUILD)/rtl/synth.log

$(BUILD)/cosim/lane_cosim.vvp: $(RTL) rtl/lane_cosim.sv
	mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Wall -o $@ -s lane_cosim $^

$(BUILD)/rtl/synth.log: $(RTL)
	mkdir -p $(BUILD)/rtl
	yosys -q -l $@ -p "read_slang --top lane_logic $(RTL); synth -top lane_logic; check -assert; stat"

# The committed cable netlists must match what the generator writes now, value
# by value within the relative tolerance that tools/check_cable.py prints.
cable:
	mkdir -p $(BUILD)/cable
	$(PYTHON) tools/gen_cable.py --spice $(BUILD)/cable --plot $(BUILD)/cable/channel_loss.png
	$(PYTHON) tools/check_cable.py $(BUILD)/cable spice

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF AND BENCHES
lane:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

signoff:
	signoff run signoff/lane.toml

# The model bench at one corner: the trained codes, the statistical eye and the 18 dB stretch figure.
train:
	signoff sim signoff/lane.toml model --corner $(CORNER)

# Plots of the model's statistical eye and bathtub from that run.
eye: train
	$(PYTHON) tools/plot_eye.py model build/signoff/lane.sim.model/spec/model/$(CORNER) $(CORNER) \
		$(BUILD)/plots/stat_eye_$(CORNER).png $(BUILD)/plots/bathtub_$(CORNER).png

logic:
	@echo "make logic: the logic bench with both loops closed around the model is not built yet (signoff/pending lists it)"; exit 1

pnr:
	@echo "make pnr: the stock OpenROAD flow script of the logic is not built yet (signoff/pending lists it)"; exit 1

layout:
	@echo "make layout: the drawn mux, driver and termination block is not built yet (signoff/pending lists it)"; exit 1

# doc/results.md from the last whole sign-off run; RUN names that run.
RUN ?= the last signoff run of signoff/lane.toml in this tree
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/lane doc/results.md "$(RUN)"

sweep:
	@echo "make sweep: the longer sweeps are not built yet (signoff/pending lists them)"; exit 1

clean:
	rm -rf $(BUILD)
