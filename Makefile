CORNER ?= tt
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

RTL := rtl/prbs_gen.sv rtl/regs.sv rtl/ser32to16.sv rtl/term_loop.sv rtl/dcc_loop.sv rtl/sequencer.sv rtl/lane_logic.sv
BUILD := build

.PHONY: all build rtl cable test lane signoff eye train logic pnr layout drawn plot-layout datasheet sweep clean

all: build

# BUILD FROM SOURCE
build: rtl cable layout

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

# The model bench at one corner with the 15 dB training added: the trained codes, the
# statistical eye, the loop cases and the 18 dB stretch figure.
train:
	signoff sim signoff/lane.toml model --corner $(CORNER) -D model_mode=train

# Plots of the model's statistical eye and bathtub from that run. They are made
# even when a row is missed, and the target then fails with the run's status.
eye:
	status=0; signoff sim signoff/lane.toml model --corner $(CORNER) -D model_mode=train || status=$$?; \
	$(PYTHON) tools/plot_eye.py model build/signoff/lane.sim.model/spec/model/$(CORNER) $(CORNER) \
		$(BUILD)/plots/stat_eye_$(CORNER).png $(BUILD)/plots/bathtub_$(CORNER).png || exit 1; \
	exit $$status

logic:
	$(PYTHON) benches/logic.py

pnr:
	@echo "make pnr: the stock OpenROAD flow script of the logic is not built yet (signoff/pending lists it)"; exit 1

# The drawn output stage. layout/txout.tcl writes build/layout/*.mag and fails on any error of
# Magic's full rules; signoff extracts it (capacitance only) and tools/merge_parallel.py folds the
# parallel fingers into multiplied devices for the lane's simulations.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: drawn
	signoff extract signoff/driver.toml txout
	$(PYTHON) tools/merge_parallel.py build/extracted/txout.spice $(BUILD)/layout/txout_merged.spice

drawn:
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/txout.tcl > magic.log 2>&1 < /dev/null; \
		status=$$?; grep "drc" magic.log; exit $$status
	grep -q "^txout drc 0$$" $(BUILD)/layout/magic.log

# The layout plot of the datasheet, from the GDS that signoff wrote of the block.
plot-layout: layout
	$(PYTHON) tools/plot_layout.py build/extracted/txout.gds txout doc/plots/layout.png

# doc/results.md from the last whole sign-off run; RUN names that run.
RUN ?= the last signoff run of signoff/lane.toml in this tree
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/lane doc/results.md "$(RUN)"

# The DCC loop closed in one 2 us transient with the RTL in Icarus, for 45 %
# and 55 % inputs at tt and ss; its decisions are replayed into the RTL as in
# the dcc bench. Each case is one ngspice run of about half an hour of CPU,
# so SWEEP_CORNERS and SWEEP_DUTIES can pick one.
SWEEP := $(BUILD)/sweep
SWEEP_CORNERS ?= tt ss
SWEEP_DUTIES ?= 0.45 0.55
sweep: $(SWEEP)/dcc_cosim.vvp
	for corner in $(SWEEP_CORNERS); do for duty in $(SWEEP_DUTIES); do \
		run=$(SWEEP)/dcc_$${corner}_$$duty; \
		mkdir -p $$run && cp $(SWEEP)/dcc_cosim.vvp $$run/ && \
		printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$run/.spiceinit && \
		$(PYTHON) tools/corner_deck.py benches/dcc_closed.sp $$corner --param duty_in=$$duty > $$run/run.sp && \
		(cd $$run && /usr/bin/time -f 'cpu_s = %U' -o cpu.log ngspice -b run.sp > run.log 2>&1) && \
		SIGNOFF_DIR=$$run $(PYTHON) benches/replay.py dcc && \
		grep -E "^(final_code|loop_fail|done|duty_pct) =" $$run/run.log && cat $$run/cpu.log || exit 1; \
	done; done

$(SWEEP)/dcc_cosim.vvp: rtl/dcc_loop.sv benches/dcc_cosim.sv
	mkdir -p $(SWEEP)
	iverilog -g2012 -Wall -o $@ -s dcc_cosim $^

clean:
	rm -rf $(BUILD)
