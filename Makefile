PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(addprefix $(BUILD)/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells rtl layout plots test ctrl sweep calibration noise convert signoff crossings ksweep transfer unit-mismatch datasheet-runs datasheet-plots startpoint interpolation clean
all: cells rtl layout

# XSCHEM NETLISTS
# HOME may be empty in CI, and xschem can exit without a netlist when HOME has no .xschem folder.
cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(BUILD)/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# FRONT-END LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/frontend.gds $(BUILD)/layout/bias.spice

$(BUILD)/layout/frontend.gds: layout/frontend.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/frontend.tcl) </dev/null
	@test -s $@ || { echo "magic wrote no GDS for the front end"; exit 1; }

# The front end's own configuration includes the bias schematic as a plain subcircuit,
# because xschem comments out the top cell's .subckt and .ends lines.
$(BUILD)/layout/bias.spice: $(BUILD)/cells/bias.spice
	@mkdir -p $(BUILD)/layout
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@
	@grep -q '^\.subckt bias ' $@ || { echo "no bias subcircuit in $@"; exit 1; }

# LAYOUT PICTURE FOR THE DOCUMENTATION
plots: doc/frontend_layout.png

doc/frontend_layout.png: $(BUILD)/layout/frontend.gds layout/plot_frontend.py
	$(PYTHON) layout/plot_frontend.py $< $@

# CONTROLLER FOR D_COSIM
rtl: $(BUILD)/rtl/tsense_ctrl.vvp

$(BUILD)/rtl/tsense_ctrl.vvp: rtl/tsense_ctrl.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

ctrl: rtl
	$(PYTHON) -m tsense.ctrl_bench

# IDEAL-LOOP SWEEP AND FRONT-END FIT
sweep:
	$(PYTHON) -m tsense.sweep

calibration: cells
	$(PYTHON) -m tsense.frontend_fit

# NOISE OF THE MODEL
# The resolution bench at each corner writes tsense/noise.py, which the model benches read.
NOISE_CORNERS := tt ss_cold ff_hot

noise: all
	for corner in $(NOISE_CORNERS); do \
	  signoff sim -j 1 signoff/tsense.toml resolution --corner $$corner --out $(BUILD)/noise/$$corner || exit 1; \
	done
	$(PYTHON) -m tsense.resolution write \
	  $(foreach corner,$(NOISE_CORNERS),$(corner)=$(BUILD)/noise/$(corner)/spec/resolution/$(corner)/command.log)

# ONE CONVERSION AT TT
convert: all
	signoff sim signoff/tsense.toml convert --corner tt

# Each configuration's wall and CPU time goes to the log; SIGNOFF_CONFIGS picks some of them.
SIGNOFF_CONFIGS ?= $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: all
	for config in $(SIGNOFF_CONFIGS); do \
	  /usr/bin/time -f "signoff run $$config: %e s wall, %U s user, %S s system" signoff run $$config || exit 1; \
	done

# CROSSINGS OF THE RANGES
# Run once outside CI; the results are kept in doc/crossings.rst.
crossings: all
	signoff run crossings/crossings.toml

# MODEL SWEEPS AND DATASHEET CURVES
# Run outside CI. The table and curves are committed under doc/, with the run that made them
# named in the datasheet. The curves need matplotlib.
KSWEEP_RUN := $(BUILD)/signoff/ksweep.sim.ksweep/spec/ksweep/tt
ACCURACY_RUN := $(BUILD)/signoff/tsense.sim.accuracy/spec/accuracy
DATASHEET_CORNERS := tt ss_cold ff_hot

ksweep: all
	signoff sim sweeps/ksweep.toml ksweep --corner tt
	$(PYTHON) -m tsense.ksweep table $(KSWEEP_RUN)/ksweep.csv > doc/k_sweep_table.rst
	$(PYTHON) doc/plots.py ksweep $(KSWEEP_RUN)/ksweep.csv doc/k_sweep.png

# Charge transfer of the first integrator at one corner (tt, ss_cold or ff_hot), from runs of
# the analog core under the model's selections at -40, 30 and 125 C side by side; it prints
# eta_delta and eta_vbe at each.
CORNER ?= tt

transfer: all
	signoff sim sweeps/transfer.toml transfer --corner $(CORNER)

# The chop bench's test-mode pair at tt with the N-half VBE unit 0.5 % larger in a copy of integ1.
unit-mismatch: all
	signoff sim sweeps/unit_mismatch.toml chop_unit --corner tt

# signoff sim empties its folder on every run, so each corner's samples are copied out.
# TSENSE_CURVES=1 makes the accuracy bench write trim_transfer.csv, which CI runs leave out.
datasheet-runs: all
	rm -rf $(BUILD)/datasheet
	for corner in $(DATASHEET_CORNERS); do \
	  TSENSE_CURVES=1 signoff sim signoff/tsense.toml accuracy --corner $$corner --samples 20 || exit 1; \
	  mkdir -p $(BUILD)/datasheet/$$corner; \
	  for folder in $(ACCURACY_RUN)/$${corner}_sample_*; do \
	    sample=$${folder##*_sample_}; \
	    mkdir -p $(BUILD)/datasheet/$$corner/sample_$$sample; \
	    cp $$folder/accuracy.csv $$folder/trim_transfer.csv $$folder/command.log $(BUILD)/datasheet/$$corner/sample_$$sample/ || exit 1; \
	  done; \
	done

datasheet-plots: datasheet-runs
	$(PYTHON) doc/plots.py accuracy $(BUILD)/datasheet doc/accuracy.png
	$(PYTHON) doc/plots.py trim $(BUILD)/datasheet doc/trim_transfer.png

# STARTING POINT OF THE OTA DECKS
# Run outside CI after a change to the bias cell or the OTAs: benches/model/otas_start.cir only
# sets where Newton starts, so a stale one costs iterations, not results.
MODEL_CORNERS := tt ss_cold ff_hot

startpoint: all
	for corner in $(MODEL_CORNERS); do \
	  signoff sim sweeps/startpoint.toml startpoint --corner $$corner --out $(BUILD)/startpoint/$$corner || exit 1; \
	done
	$(PYTHON) -m tsense.startpoint write \
	  $(foreach corner,$(MODEL_CORNERS),$(BUILD)/startpoint/$(corner)/spec/startpoint/$(corner)/startpoint.csv)

# FRONT END OF THE ACCURACY SWEEP AGAINST ITS INTERPOLATION
# Run outside CI; the table is kept in doc/interpolation_table.rst.
interpolation: all
	for corner in $(MODEL_CORNERS); do \
	  signoff sim sweeps/interpolation.toml interpolation --corner $$corner --samples 3 \
	    --out $(BUILD)/interpolation/$$corner || exit 1; \
	done
	$(PYTHON) -m tsense.interpolation table \
	  $(foreach corner,$(MODEL_CORNERS),$(BUILD)/interpolation/$(corner)/spec/interpolation/*/interpolation.csv) \
	  > doc/interpolation_table.rst

clean:
	rm -rf $(BUILD)
