CONFIG := signoff/kaylo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 0
PYTHON ?= python3
BENCHES := reg trim offset step psrr iq startup noise
STAB_LOADS := iload=10u,1m,10m
BLOCK_BENCHES := ota_dc ota_ac buffer_dc divider_dc

.PHONY: sim blocks test netlist check-netlist pytest signoff stab $(BENCHES) $(BLOCK_BENCHES)

# REGULATOR AT ONE CORNER
sim: $(BENCHES) stab

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

stab:
	signoff sim $(CONFIG) stab --corner $(CORNER) --samples $(SAMPLES) --at $(STAB_LOADS)

# BLOCKS ALONE
# benches/blocks.toml holds these; they carry no row of the specification.
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	signoff sim benches/blocks.toml $@ --corner $(CORNER) --samples $(SAMPLES)

# GENERATED NETLIST
netlist:
	$(PYTHON) -m kaylo.gen_divider

check-netlist:
	$(PYTHON) -m kaylo.gen_divider --check

# DRAWN CORE
.PHONY: layout
layout:
	$(PYTHON) layout/kaylo_core.py

# WHAT CI RUNS
test: check-netlist layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# SIGNOFF OPEN and PASS exit 0, FAIL and ERROR do not
signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
