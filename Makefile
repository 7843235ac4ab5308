# rodvth threshold-difference reference

TRIM_GAIN := 3.30
TCLSH := tclsh

.PHONY: all sim test trim crossings clean

all: sim

# the whole circuit at tt and code 32
sim:
	signoff sim signoff/vref.toml iq --corner tt

# regenerate the ladder from its script
trim:
	$(TCLSH) scripts/gen_trim.tcl $(TRIM_GAIN) > circuits/vref_trim.spice

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_high,ss_cold_rc_low,ff_hot_rc_high
crossings:
	signoff sim crossings/vref_crossings.toml startup iq core stability vout --corner $(CROSSINGS) \
		--out build/signoff/crossings

test:
	$(TCLSH) tests/run.tcl $(TRIM_GAIN)

clean:
	rm -rf build spec
