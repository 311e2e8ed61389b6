# wheeltrim-gmc

CONFIG := signoff/wheeltrim.toml
BENCHES := ac reach supply recovery loops cell vds function trim thd
PYTHON ?= python3

.PHONY: all test check benches signoff dac layout clean $(BENCHES)

all: test benches

# FFT and record checks
test:
	$(PYTHON) -m pytest -q tests

# each bench at the typical corner, as while designing
benches: $(BENCHES)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# whole sign-off, every corner and mismatch sample, on each configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# what CI runs
check: test layout dac signoff

# drawn core, GDS into build/gds
layout:
	$${PYTHON_EXE:-python3} layout/core.py build/gds

# resistor-string DAC netlist, compared with the committed one by signoff
dac:
	mkdir -p build/dac
	$(PYTHON) scripts/trim_dac_netlist.py --out build/dac/trim_dac.spice

clean:
	rm -rf build
