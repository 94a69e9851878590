PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl layout system test signoff check clean

all: rtl

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# LOGIC
rtl: build/rtl/sm_cal.vvp

build/rtl/sm_cal.vvp: rtl/sm_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# LAYOUT
layout: build/extracted/sm_array_merged.spice

build/layout/sm_array.gds: layout/sm_array.tcl spice/sm_array.spice spice/sm_sac.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sm_array.tcl

# The macro benches simulate Magic's extraction with its fingers merged back into the
# schematic's multi-finger devices, which runs about seven times faster.
build/extracted/sm_array_merged.spice: build/layout/sm_array.gds layout/merge_fingers.py
	signoff extract signoff/sm_array.toml sm_array
	$(PYTHON) layout/merge_fingers.py build/extracted/sm_array.spice $@

# MAIN JOB
# The system bench runs the controller in d_cosim and the drawn array's extraction.
system: rtl layout
	signoff sim signoff/skymargin.toml system --corner tt

# FLOW
# The stock OpenROAD flow on sm_cal in build/flow, then its figures.
.PHONY: flow
flow:
	flow/sm_cal.sh

# CROSSINGS
# Outside CI: each block's shortest bench at the crossings of the specification's ranges.
.PHONY: crossings
crossings:
	signoff run benches/crossings/crossings.toml

# PLOTS
# The datasheet's PNGs from the bench folders of the last whole sign-off run.
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py --run build/signoff/skymargin --out doc/plots

# RESULTS
# The datasheet's results table from the report of the last whole sign-off run.
.PHONY: results
results:
	$(PYTHON) doc/results.py --report build/signoff/skymargin/report.json --datasheet doc/datasheet.rst

# MODEL RECORDS
# Outside CI: long records on the real-number model with its typical parameters.
.PHONY: model-linearity model-yield
model-linearity:
	$(PYTHON) model/records.py linearity model/sm_model_tt.txt --out build/model

model-yield:
	$(PYTHON) model/records.py yield model/sm_model_tt.txt --out build/model

# RECORDS
# Outside CI: the host's conditions at tt, I_REF off its value or late and one pixel over range.
.PHONY: records
records: rtl layout
	signoff sim benches/records/records.toml iref_tolerance iref_absent over_range --corner tt --out build/records

# TESTS
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	cat signoff/pending
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

check: setup rtl layout test signoff

clean:
	rm -rf build
