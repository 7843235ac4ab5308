# rodvth threshold-difference reference

TRIM_GAIN := 3.36
TCLSH := tclsh
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all sim test trim layout layout-png clean

all: sim

# the whole circuit at tt and code 32
sim:
	signoff sim signoff/vref.toml iq --corner tt

# regenerate the ladder from its script
trim:
	$(TCLSH) scripts/gen_trim.tcl $(TRIM_GAIN) > circuits/vref_trim.spice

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

test: layout
	$(TCLSH) tests/run.tcl $(TRIM_GAIN)

clean:
	rm -rf build spec
