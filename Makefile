# illbeatfilter

CONFIG := signoff/illbeatfilter.toml
PYTHON := python3
GENERATED := ip/ibf_bias.spice ip/ibf_caps.spice ip/ibf_trim_dac.spice ip/ibf_trim_rail.spice

.PHONY: all build netlists layout layout-plot model logic gmid test filter signoff review layout-review shunt-spread crossings records records-eeg records-trim records-autotrim clean deps

all: build test

# Rebuild every generated netlist and check it against the committed one
build: netlists layout model logic gmid

netlists:
	@mkdir -p build/gen
	$(PYTHON) ip/gen_ibf_bias.py --output build/gen/ibf_bias.spice
	$(PYTHON) ip/gen_ibf_caps.py --output build/gen/ibf_caps.spice
	$(PYTHON) ip/gen_ibf_trim_dac.py --output build/gen/ibf_trim_dac.spice
	$(PYTHON) ip/gen_ibf_trim_rail.py --output build/gen/ibf_trim_rail.spice
	@for file in $(GENERATED); do \
		cmp -s $$file build/gen/$$(basename $$file) || { echo "make: $$file differs from its generator's output"; exit 1; }; \
		echo "make: $$file matches its generator"; \
	done

# Draw the OTA
layout: deps
	@mkdir -p build/layout
	$(PYTHON) layout/ibf_ota.py --output build/layout/ibf_ota.gds

# Picture of the drawn OTA for the documents
layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/layout/ibf_ota.gds --output doc/plots/ibf_ota_layout.png

# Compile the Verilog-A model
model:
	@mkdir -p build/model
	openvaf model/ibf_filter.va -o build/model/ibf_filter.osdi

# Compile the start-up trim's controller into the benches' d_cosim wrapper
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
logic: build/logic/ibf_trim_ctrl_wrap.vvp

build/logic/ibf_trim_ctrl_wrap.vvp: benches/ibf_trim_ctrl_wrap.sv rtl/ibf_trim_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s ibf_trim_ctrl_wrap -o $@ $^ \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# Sizing tables from the kit's models
gmid: deps
	$(PYTHON) -m ibf.gmid --out build/gmid --jobs 2

# Install the Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# The main job: the whole filter at typical, its figures printed
filter: deps layout model
	signoff sim $(CONFIG) filter_ac --corner tt --samples 0
	signoff sim $(CONFIG) trim --corner tt --samples 0
	signoff sim $(CONFIG) function --corner tt --samples 0

signoff: deps layout model
	signoff run $(CONFIG)

# Runs of the design review table, once, outside CI
review: deps layout model
	$(PYTHON) scripts/review_runs.py

# Wiring and phase of the drawn OTA, DC-gain spread, once, outside CI
layout-review: deps layout model
	$(PYTHON) scripts/layout_review.py

# Spread of (1 - m) and the OTA gain over 60 seeds at tt and ff_hot, once, outside CI
shunt-spread: deps model
	$(PYTHON) scripts/shunt_spread.py

# Crossings of the corners, once, outside CI
crossings: deps layout model
	$(PYTHON) scripts/crossings.py

# Long records on the model, the model checks and the corner responses, once, outside CI
# (make records ONLY="codes ecg" runs some of them)
ONLY ?= model codes ecg thd noise check tempco
records: deps layout model
	$(PYTHON) scripts/records.py --only $(ONLY)

# The EEG cutoff over 20 seeds at each corner on transistors (the row eeg_fc_mc), once, outside CI
records-eeg: deps layout model
	$(PYTHON) scripts/records.py --only eeg --jobs 6

# 300 trim samples at ss_cold and at ff_hot on transistors and their histogram, once, outside CI
records-trim: deps layout model
	$(PYTHON) scripts/records.py --only trim

# The start-up search on transistors at the three corners (the autotrim rows), once, outside CI
records-autotrim: deps layout model logic
	$(PYTHON) scripts/records.py --only autotrim

clean:
	rm -rf build
