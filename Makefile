# rodvth threshold-difference reference

TRIM_GAIN := 3.30
TCLSH := tclsh

.PHONY: all sim test trim clean

all: sim

# the whole circuit at tt and code 32
sim:
	signoff sim signoff/vref.toml iq --corner tt

# regenerate the ladder from its script
trim:
	$(TCLSH) scripts/gen_trim.tcl $(TRIM_GAIN) > circuits/vref_trim.spice

test:
	$(TCLSH) tests/run.tcl $(TRIM_GAIN)

clean:
	rm -rf build spec
