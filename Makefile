# wheeltrim-gmc

CONFIG := signoff/wheeltrim.toml
BENCHES := ac reach supply recovery loops cm_tone cell inner_loops vds function trim thd model population
PYTHON ?= python3

# built views
CORE := gm_cell cmff gm_replica cmfb_dda tune_amp tune_sense bias_gen trim_dac int_caps
GDS := $(CORE:%=build/gds/%.gds)
EXTRACTED := $(CORE:%=build/extracted/%.spice)
MERGED := $(CORE:%=build/merged/%.spice)
DAC := build/dac/trim_dac.spice
OSDI := build/model/wheeltrim.osdi

# The filter benches read the drawn core and its joined extraction (signoff sim extracts the GDS again to
# compare) and the model. The DAC netlist is read only by signoff run, which compares it with the committed one.
BENCH_VIEWS := $(GDS) $(MERGED) $(OSDI)

.PHONY: all test check benches signoff dac layout extract osdi mismatch crossings records trim-design clean $(BENCHES)
.DELETE_ON_ERROR:

all: test benches

# FFT and record checks
test:
	$(PYTHON) -m pytest -q tests

# each bench at the typical corner, as while designing
benches: $(BENCHES)

$(BENCHES): $(BENCH_VIEWS)
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# whole sign-off, every corner and mismatch sample, on each configuration. A block's run is short and
# takes one core; the filter's takes them all. Each block's report is printed when its run ends.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFFS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFFS)

signoff: $(SIGNOFFS)

signoff-wheeltrim: $(BENCH_VIEWS) $(DAC)
	signoff run $(CONFIG)

$(filter-out signoff-wheeltrim,$(SIGNOFFS)): signoff-%: $(BENCH_VIEWS) $(DAC)
	status=0; signoff run signoff/$*.toml -j 1 > build/signoff-$*.txt 2>&1 || status=$$?; \
	cat build/signoff-$*.txt; exit $$status

# what CI runs: the views first, then the tests and every sign-off side by side
check: $(BENCH_VIEWS) $(DAC)
	$(MAKE) -j $(words test $(SIGNOFFS)) test signoff

# drawn core, GDS into build/gds
layout: $(GDS)

# The script draws every block in one run.
$(GDS) &: layout/core.py $(CORE:%=cells/%.spice)
	$${PYTHON_EXE:-python3} layout/core.py build/gds

# Magic's extraction of the drawn core (signoff extract), its fingers joined for the filter benches
extract: $(MERGED)

$(EXTRACTED): build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml signoff/%.limits.toml
	signoff extract signoff/$*.toml $*

$(MERGED): build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

# Verilog-A model, compiled by OpenVAF for ngspice's OSDI loader
osdi: $(OSDI)

$(OSDI): model/wheeltrim.va
	mkdir -p build/model
	openvaf $< -o $@

# resistor-string DAC netlist, compared with the committed one by signoff
dac: $(DAC)

$(DAC): scripts/trim_dac_netlist.py wheeltrim/dac.py
	mkdir -p build/dac
	$(PYTHON) scripts/trim_dac_netlist.py --out $@

# trim, ac, vds and thd at tt on 30 of the sign-off's samples and on 30 of another seed, outside CI
MISMATCH_BENCHES := trim ac vds thd
MISMATCH_SAMPLES := 30
MISMATCH_SEED := 7919
JOBS ?=

# Every run is tried, so that a failed one leaves the others recorded, and the target fails at the end.
mismatch: $(BENCH_VIEWS)
	rm -rf build/mismatch
	mkdir -p build/mismatch
	status=0; for draw in signoff seed$(MISMATCH_SEED); do \
	  case $$draw in signoff) seed="";; *) seed="--seed $(MISMATCH_SEED)";; esac; \
	  for bench in $(MISMATCH_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples $(MISMATCH_SAMPLES) $$seed $(if $(JOBS),-j $(JOBS)) \
	      --out build/mismatch/$$draw/$$bench > build/mismatch/$$draw.$$bench.txt 2>&1 || status=1; \
	  done; \
	done; \
	$(PYTHON) scripts/mismatch_summary.py --samples $(MISMATCH_SAMPLES) \
	  signoff=build/mismatch/signoff/trim seed$(MISMATCH_SEED)=build/mismatch/seed$(MISMATCH_SEED)/trim \
	  > build/mismatch/summary.txt || status=1; \
	cat build/mismatch/summary.txt; \
	exit $$status

# cell and loops at four crossings of the sign-off corners, outside CI
CROSSINGS := slow_mos_fast_passives_cold fast_mos_slow_passives_hot fs_fast_passives_hot slow_mos_fast_passives_hot

crossings: $(GDS) $(MERGED)
	status=0; for corner in $(CROSSINGS); do for bench in cell loops; do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner > build/crossings_$$bench.$$corner.txt || status=1; \
	done; done; \
	exit $$status

# long records on the model, and its THD against the extracted core at large swings, outside CI
RECORDS := amplitude.tt amplitude.ss_hot transistors.ss_hot spectrum.tt temperature.tt

# Every run is tried, so that a failed one leaves the others recorded, and the target fails at the end.
# Tone sweeps at every code for the production trim's design shape (nominal corners of process and
# passives) and its transistor test parts (mismatch samples), outside CI. The script prints the design
# shape and rewrites tests/cases/trim/transistor.json.
trim-design: $(BENCH_VIEWS)
	rm -rf build/trim_design
	signoff sim records/trim_design.toml tone_sweep --samples 0 --out build/trim_design/nominal > build/trim_design_nominal.txt
	signoff sim records/trim_design.toml tone_sweep --corner tt --samples 12 --seed 700 --out build/trim_design/mismatch > build/trim_design_mismatch.txt
	signoff sim records/trim_design.toml tone_sweep --corner ss,ff --samples 6 --seed 600 --out build/trim_design/corners > build/trim_design_corners.txt
	$(PYTHON) scripts/trim_design.py build/trim_design/nominal build/trim_design/mismatch build/trim_design/corners --commit $$(git rev-parse --short HEAD)

records: $(BENCH_VIEWS)
	rm -rf build/records
	status=0; for run in $(RECORDS); do bench=$${run%.*}; corner=$${run#*.}; \
	  signoff sim records/records.toml $$bench --corner $$corner --out build/records/$$run > build/records_$$run.txt 2>&1 || status=1; \
	  cat build/records/$$run/spec/$$bench/$$corner/command.log >> build/records_$$run.txt || status=1; \
	done; \
	$(PYTHON) scripts/plot_records.py || status=1; \
	exit $$status

clean:
	rm -rf build
