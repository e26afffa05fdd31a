# Purlin

CORNER ?= tt
SCEN ?= normal
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all test rtl frontend lane preamp model plots logic reset drift ramp lane-ramp flow crossed tables channel signoff \
        check-generated blocks train layout datasheet size clean

# Netlists of the drawn front end that the benches simulate
FRONTEND = build/extracted/merged/preamp.spice build/extracted/merged/slicer.spice

all: test

# Build the Verilated logic into the link model
rtl:
	$(MAKE) -C model

# Draw the front end, extract it through signoff and merge its parallel fingers
frontend: $(FRONTEND)

$(FRONTEND) &: layout/frontend.py tools/merge_extracted.py spice/preamp.spice spice/slicer.spice
	$(PYTHON) layout/frontend.py
	$(PYTHON) tools/merge_extracted.py

# Run the project's tests
test: rtl
	$(PYTHON) -m pytest -q tests

# Run one bench at CORNER through signoff sim and show its log on the terminal as it runs
run_bench = tools/follow_bench.sh build/signoff/purlin.sim.$(1) $(SIGNOFF) sim signoff/purlin.toml $(1) --corner $(CORNER)

# Train on the model, then carry PRBS7 through the transistor lane at one corner
lane: rtl $(FRONTEND)
	$(call run_bench,lane)

# Run the preamp gain and bandwidth deck at one corner
preamp: $(FRONTEND)
	$(SIGNOFF) sim signoff/purlin.toml preamp --corner $(CORNER)

# Run one scenario of the link model at one corner and show what the logic did
model: rtl $(FRONTEND)
	SCENARIO=$(SCEN) $(call run_bench,model)

# Draw the training trace and the bathtub of the calfail scenario at tt
PLOT_RUN = build/signoff/purlin.sim.model/spec/model/tt/model
plots: rtl $(FRONTEND)
	SCENARIO=calfail $(SIGNOFF) sim signoff/purlin.toml model --corner tt
	$(PYTHON) model/plot.py --trace $(PLOT_RUN)/trace.csv --output doc/plots/training_trace.png
	$(PYTHON) model/plot.py --bathtub $(PLOT_RUN)/bathtub.csv --output doc/plots/bathtub_tt.png

# Run every scenario of the logic bench, and the reset test
logic: rtl $(FRONTEND)
	$(SIGNOFF) sim signoff/purlin.toml logic

reset:
	$(SIGNOFF) sim signoff/purlin.toml reset

# Run both drift lanes, trained at one end of temperature and supply and simulated at the other.
# They take longer than CI allows beside the corner lanes, so their results are recorded in the README.
drift: rtl $(FRONTEND)
	$(SIGNOFF) run benches/drift.toml

# Ramp the deskew code from 0 to 127 at ss, one step a logic cycle; CI ramps only 111 to 127
ramp: $(FRONTEND)
	DESKEW_RAMP_FIRST=0 $(SIGNOFF) sim signoff/purlin.toml deskew_ramp --corner ss

# Ramp the deskew code from 0 to 127 through the whole lane at ss while it carries PRBS7, in four
# segments side by side. It takes about an hour on 4 cores, so CI leaves it out and its result is recorded.
lane-ramp: $(FRONTEND)
	$(SIGNOFF) run benches/lane_ramp.toml

# Synthesise the lane slice and the receiver's top and print their sizes against their targets
size:
	yosys -q -c flow/size.tcl

# Harden the logic of both dies in the stock flow and time it at the slow and fast corners
flow:
	$(PYTHON) flow/flow_bench.py

# Run every block deck at the crossed corners of benches/crossed.toml, which CI leaves out
crossed:
	$(SIGNOFF) run benches/crossed.toml

# Regenerate the sizing tables and the package netlist
tables:
	$(PYTHON) tools/gmid_tables.py

channel:
	$(PYTHON) channel/gen_package.py --plot

# Confirm that committed generated files are their generators' output
check-generated:
	$(PYTHON) tools/gmid_tables.py --check
	$(PYTHON) channel/gen_package.py --check
	$(PYTHON) tools/bit_order.py --check

# Run every sign-off configuration
signoff: rtl $(FRONTEND)
	$(SIGNOFF) run signoff/purlin.toml
	$(SIGNOFF) run signoff/review.toml

# Run the offset, deskew and return-loss benches at one corner
blocks: rtl $(FRONTEND)
	$(call run_bench,offset)
	$(call run_bench,deskew)
	$(call run_bench,rl)

# Draw, check and extract the front end, then rerun the lane at ss with it
layout: rtl $(FRONTEND)
	$(SIGNOFF) run signoff/frontend.toml
	$(SIGNOFF) sim signoff/purlin.toml lane --corner ss

# Build the model with the training firmware FW, train with it and with the model's own host on the
# hand-made link, and compare the codes and maps of the normal, repair and retrain_spares cases
FW ?= fw/train.c
TRAIN_PARAMS ?= benches/offset_link.txt

train:
	@test -f "$(FW)" || { echo "make train: no firmware file $(FW)" >&2; exit 2; }
	$(MAKE) -C model FIRMWARE=$(abspath $(FW)) FIRMWARE_BUILD=$(abspath build/train) $(abspath build/train)/purlin_model
	$(PYTHON) benches/firmware_cases.py --model build/train/purlin_model --params $(TRAIN_PARAMS) --folder build/train

# Build the datasheet from the reports of the last signoff run; CI sets REPORTS and DATASHEET to build it into build/
REPORTS ?= build/signoff
DATASHEET ?= doc/datasheet

datasheet:
	$(PYTHON) tools/datasheet.py --reports $(REPORTS) --output $(DATASHEET)

clean:
	rm -rf build
