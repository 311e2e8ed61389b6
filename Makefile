# wheeltrim-gmc

CONFIG := signoff/wheeltrim.toml
BENCHES := ac reach supply recovery loops cm_tone cell vds function trim thd model population
PYTHON ?= python3

.PHONY: all test check benches signoff dac layout extract osdi mismatch crossings records clean $(BENCHES)

all: test benches

# FFT and record checks
test:
	$(PYTHON) -m pytest -q tests

# each bench at the typical corner, as while designing
benches: $(BENCHES)

$(BENCHES): build/model/wheeltrim.osdi
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# whole sign-off, every corner and mismatch sample, on each configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# what CI runs
check: test extract dac osdi signoff

# drawn core, GDS into build/gds
layout:
	$${PYTHON_EXE:-python3} layout/core.py build/gds

# Magic's extraction of the drawn core (signoff extract), its fingers joined for the filter benches
extract: layout
	signoff extract signoff/gm_cell.toml gm_cell
	signoff extract signoff/cmff.toml cmff
	$(PYTHON) scripts/merge_fingers.py build/extracted/gm_cell.spice build/merged/gm_cell.spice
	$(PYTHON) scripts/merge_fingers.py build/extracted/cmff.spice build/merged/cmff.spice

# Verilog-A model, compiled by OpenVAF for ngspice's OSDI loader
osdi: build/model/wheeltrim.osdi

build/model/wheeltrim.osdi: model/wheeltrim.va
	mkdir -p build/model
	openvaf $< -o $@

# resistor-string DAC netlist, compared with the committed one by signoff
dac:
	mkdir -p build/dac
	$(PYTHON) scripts/trim_dac_netlist.py --out build/dac/trim_dac.spice

# ac, trim and thd at tt on 30 fixed-seed samples, outside CI
mismatch: extract
	for bench in ac trim thd; do signoff sim $(CONFIG) $$bench --corner tt --samples 30 --out build/mismatch/$$bench > build/mismatch_$$bench.txt; done

# cell and loops at three crossings of the sign-off corners, outside CI
CROSSINGS := slow_mos_fast_passives_cold fast_mos_slow_passives_hot fs_fast_passives_hot

crossings: extract
	for corner in $(CROSSINGS); do for bench in cell loops; do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner > build/crossings_$$bench.$$corner.txt; \
	done; done

# long records on the model, and its THD against the extracted core at large swings, outside CI
RECORDS := amplitude.tt amplitude.ss_hot transistors.ss_hot spectrum.tt temperature.tt

# Every run is tried, so that a failed one leaves the others recorded, and the target fails at the end.
records: extract build/model/wheeltrim.osdi
	rm -rf build/records
	status=0; for run in $(RECORDS); do bench=$${run%.*}; corner=$${run#*.}; \
	  signoff sim records/records.toml $$bench --corner $$corner --out build/records/$$run > build/records_$$run.txt 2>&1 || status=1; \
	  cat build/records/$$run/spec/$$bench/$$corner/command.log >> build/records_$$run.txt || status=1; \
	done; \
	$(PYTHON) scripts/plot_records.py || status=1; \
	exit $$status

clean:
	rm -rf build
