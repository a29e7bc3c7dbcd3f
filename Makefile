SHELL := /bin/bash
CONFIG := signoff/kaylo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 0
PYTHON ?= python3
BENCHES := reg op trim offset step psrr iq startup noise dropout ilim short ilim_loop
STAB_LOADS := iload=10u,1m,10m
BLOCK_BENCHES := ota_dc ota_ac buffer_dc divider_dc headroom
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold_1v5,ss_cold_1v5_bcs,ss_cold_2v0,ff_hot_1v5,ss_bcs,ff_wcs,ff_cold_2v0
CROSSING_BENCHES := ota_dc buffer_dc divider_dc headroom reg op
HARD_POINT_BENCHES := startup iq
HARD_POINT := ff_cold_2v0
EXTRACTED := build/layout/kaylo_core_extracted.spice
CORE_SOURCES := layout/kaylo_core.py layout/draw.py layout/extracted.py \
	cells/kaylo_core.sp cells/kaylo_ota.sp cells/kaylo_abl.sp cells/kaylo_ilim.sp cells/kaylo_buffer.sp

.PHONY: sim blocks crossings test netlist check-netlist pytest signoff stab $(BENCHES) $(BLOCK_BENCHES)

# REGULATOR AT ONE CORNER
sim: $(BENCHES) stab

$(BENCHES): $(EXTRACTED)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

stab: $(EXTRACTED)
	signoff sim $(CONFIG) stab --corner $(CORNER) --samples $(SAMPLES) --at $(STAB_LOADS)

# BLOCKS ALONE
# benches/blocks.toml holds these; they carry no row of the specification.
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	signoff sim benches/blocks.toml $@ --corner $(CORNER) --samples $(SAMPLES)

# CROSSINGS
# Outside CI. Each block's shortest bench once at every crossing, the benches that once stopped at
# the hard point, and there the trim bench on 40 draws other than the sign-off's. A failed run is
# reported at the end and does not stop the rest.
crossings:
	mkdir -p build/crossings
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
			--out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.txt; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	for bench in $(HARD_POINT_BENCHES); do \
		signoff sim $(CROSSINGS) $$bench --corner $(HARD_POINT) --samples 0 -j 1 \
			--out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.txt; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	signoff sim $(CROSSINGS) trim --corner $(HARD_POINT) --samples 40 --seed 2 -j 2 \
		--out build/crossings/trim 2>&1 | tee build/crossings/trim.txt; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	exit $$status

# BIAS CURRENT TOLERANCE
# Outside CI. The limit's threshold and the OTA's bias both follow IBIAS, so the ilim bench (40
# draws) and the iq bench run at tt with the bias current moved. Rows missed at a moved bias are
# what the record is for, so they do not fail the target; a bench that printed no figures does.
# The onset, the short current and Iq are printed at each value; the full lines are in
# build/ilim_bias.txt.
IBIAS_VALUES ?= 80n,120n

.PHONY: ilim-bias
ilim-bias: $(EXTRACTED)
	-signoff sim $(CONFIG) ilim iq --corner tt --at ibias=$(IBIAS_VALUES) -j 2 \
		--out build/ilim_bias 2>&1 | tee build/ilim_bias.txt
	@grep -E '^(ilim|iq) tt ibias=[^ :]+( mismatch)?: ' build/ilim_bias.txt > build/ilim_bias_lines.txt
	@[ $$(wc -l < build/ilim_bias_lines.txt) -eq $$(( 2 * $$(echo $(IBIAS_VALUES) | tr ',' '\n' | wc -l) )) ] \
		|| { echo "ilim-bias: a bench printed no figures, see build/ilim_bias.txt" >&2; exit 1; }
	@echo "== onset, short current and Iq at tt by IBIAS (min..max over the draws)"
	@grep -oE '^(ilim|iq) tt ibias=[^ :]+|(ilim_onset_ma|ilim_short_ma|iq_ua)=[^,(]+' build/ilim_bias_lines.txt \
		| paste -sd' ' | sed -E 's/ (ilim|iq) tt/\n\1 tt/g'

# GENERATED NETLIST
netlist:
	$(PYTHON) -m kaylo.gen_divider

check-netlist:
	$(PYTHON) -m kaylo.gen_divider --check

# DRAWN CORE
# Magic writes a device a finger; the benches simulate the reduced netlist.

.PHONY: layout extract
layout:
	$(PYTHON) layout/kaylo_core.py

extract: layout
	signoff extract -D extracted_core= signoff/kaylo_core.toml kaylo_core
	$(PYTHON) layout/extracted.py build/extracted/kaylo_core.spice -o $(EXTRACTED) \
		--core cells/kaylo_core.sp --cells cells

$(EXTRACTED): $(CORE_SOURCES)
	$(MAKE) extract

# DATASHEET
# RUN is the output folder of a full signoff run (the one that holds spec/values.csv).
.PHONY: plots
plots:
	@[ -n "$(RUN)" ] || { echo "make plots RUN=folder: RUN is not set" >&2; exit 1; }
	$(PYTHON) doc/plots/make_plots.py $(RUN)

# WHAT CI RUNS
test: check-netlist extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# SIGNOFF OPEN and PASS exit 0, FAIL and ERROR do not
signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# MODEL RECORDS
# Outside CI. Each reads the blocks file that the model bench leaves in its run folder and fails
# without it.
MODEL_BLOCKS ?= build/signoff/kaylo.sim.model/spec/model/$(CORNER)/model_blocks.json
RECORDS ?= build/records

.PHONY: model-grid model-yield model-noise
model-grid model-yield model-noise:
	$(PYTHON) -m kaylo.records $(@:model-%=%) $(MODEL_BLOCKS) --out $(RECORDS)
