# rodvth threshold-difference reference

TRIM_GAIN := 3.30
TRIM_WIDTH := 1.41
TCLSH := tclsh
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
VENV := build/venv
MATPLOTLIB := matplotlib==3.11.2
PLOTS_FLAGS ?=

.PHONY: all sim test trim crossings record layout layout-png model plots clean

all: sim

# the whole circuit at tt and code 32
sim:
	signoff sim signoff/vref.toml iq --corner tt

# regenerate the ladder from its script
trim:
	$(TCLSH) scripts/gen_trim.tcl $(TRIM_GAIN) $(TRIM_WIDTH) > circuits/vref_trim.spice

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_high,ss_cold_rc_low,ff_hot_rc_high
crossings: layout
	signoff sim design/vref_design.toml startup iq core stability vout enable --corner $(CROSSINGS) \
		--out build/signoff/crossings

# the core record's flicker table, on the schematic
record:
	signoff sim design/vref_design.toml core core_flicker --schematic --corner tt,slow_cold,fast_hot \
		--out build/signoff/record

# draw the core into build/layout/vref_core.gds
# Magic exits 0 even when the script stops on an error, so the old GDS goes first
# and the new one must exist afterwards.
layout:
	rm -f build/layout/vref_core.gds
	$(MAGIC) layout/vref_core.tcl < /dev/null
	test -s build/layout/vref_core.gds

# picture of the drawn core for its document
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/vref_core.gds doc/vref_core_layout.png

# model bench at three corners, then the model's budget, spread and noise density for each
MODEL_RUNS := build/signoff/model/spec/model
MODEL_CORNERS := tt slow_cold fast_hot
model: layout
	signoff sim signoff/vref.toml model --corner tt,slow_cold,fast_hot -j 3 --out build/signoff/model
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
		python3 model/vref_model.py $(MODEL_RUNS)/$$corner/model_parameters.json \
			--noise-file build/model/noise_$$corner.txt > build/model/report_$$corner.txt || exit 1; \
		cat build/model/report_$$corner.txt; \
	done

# datasheet plots from the curve benches and the model, outside CI
# PLOTS_FLAGS=--read plots the existing run folders without running signoff again.
plots: model
	test -x $(VENV)/bin/python || $(PYTHON_EXE) -m venv $(VENV)
	$(VENV)/bin/python -c "import matplotlib" 2> /dev/null || $(VENV)/bin/python -m pip install --quiet $(MATPLOTLIB)
	$(VENV)/bin/python scripts/datasheet_plots.py $(PLOTS_FLAGS) \
		$(foreach corner,$(MODEL_CORNERS),--noise-model $(corner)=build/model/noise_$(corner).txt)

test: layout
	$(TCLSH) tests/run.tcl $(TRIM_GAIN) $(TRIM_WIDTH)

clean:
	rm -rf build spec
