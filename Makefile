# Build, test and sign off the SRAM macro
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/array.spice cells/sram32x8.ic cells/row_decoder.spice \
  benches/units/decoder_unit.sp benches/units/dff_unit.sp benches/march.sp benches/address.sp benches/access.sp benches/energy.sp benches/leakage.sp

.PHONY: all netlists generated test march units energy-split signoff check clean

all: netlists

netlists:
	$(PYTHON) cells/gen_array.py
	$(PYTHON) cells/gen_row_decoder.py
	$(PYTHON) benches/units/gen_decoder_unit.py
	$(PYTHON) benches/units/gen_dff_unit.py
	$(PYTHON) benches/gen_benches.py

# the committed netlists and decks must be what their scripts type out
generated: netlists
	git diff --exit-code -- $(GENERATED)

test:
	$(PYTHON) -m pytest -q tests

# the main job: checkerboard and inverse at the typical corner
march: netlists
	$(SIGNOFF) sim signoff/sram.toml march --corner tt

# block benches at the typical corner, outside CI
units:
	$(SIGNOFF) sim benches/units/units.toml sa_offset dff_unit decoder_unit timing_unit --corner tt

# read energy by block group, outside CI
energy-split: netlists
	$(PYTHON) benches/energy_split.py

signoff: netlists
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: generated test signoff

clean:
	rm -rf build
