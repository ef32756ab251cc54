# Build, test and sign off the SRAM macro
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
# Macro runs share memory bandwidth: with the 8-core machine at a load of 9, a march spent 30 ms
# on a Newton iteration against 23 ms with it nearly idle. So CI runs half as many jobs as there
# are cores, and two on a two-core machine.
JOBS ?= $(shell n=$$(nproc); if [ $$n -gt 4 ]; then echo $$((n / 2)); else echo $$n; fi)
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/array.spice cells/sram32x8.ic cells/sram32x8_schematic.ic cells/row_decoder.spice \
  benches/units/decoder_unit.sp benches/units/dff_unit.sp benches/march.sp benches/address.sp benches/access.sp benches/energy.sp benches/leakage.sp benches/model_macro.sp benches/clock_hold.sp benches/units/clock_hold_long.sp benches/units/ce_idle.sp \
  benches/short_low.sp benches/flop_inputs.sp \
  benches/power_up_idle.sp benches/array_march.sp

.PHONY: all netlists generated test march units crossings energy-split plots clock-high clock-low input-window clock-hold-long ce-idle power-corners layout model model-params signoff check clean

all: netlists

netlists:
	$(PYTHON) cells/gen_array.py
	$(PYTHON) cells/gen_row_decoder.py
	$(PYTHON) benches/units/gen_decoder_unit.py
	$(PYTHON) benches/units/gen_dff_unit.py
	$(PYTHON) benches/gen_benches.py
	$(PYTHON) benches/gen_array_march.py

# the committed netlists and decks must be what their scripts type out
generated: netlists
	git diff --exit-code -- $(GENERATED)

test:
	$(PYTHON) -m pytest -q tests

# the main job: checkerboard and inverse at the typical corner. Every macro bench simulates the
# extracted array, so each target that runs signoff on the macro draws it first.
march: netlists layout
	$(SIGNOFF) sim signoff/sram.toml march --corner tt

# the drawn array, build/gds/array.gds
layout:
	$(LAYOUT_PYTHON) layout/array.py build/gds/array.gds

# block benches at the typical corner, outside CI
units: netlists
	$(SIGNOFF) sim benches/units/units.toml sa_offset dff_unit decoder_unit timing_unit --corner tt

# each block's shortest bench where the specification's ranges cross, outside CI
CROSSINGS := ss_cold_lv,ff_hot_lv,ss_cold_fast,ss_light_wires,ff_heavy_wires
crossings: netlists layout
	mkdir -p build
	{ status=0; \
	  $(SIGNOFF) sim benches/units/crossings.toml dff_unit decoder_unit sa_offset --corner $(CROSSINGS) || status=1; \
	  for corner in ss_cold_lv ff_hot_lv; do \
	    $(SIGNOFF) sim benches/units/crossings.toml timing_unit access sense_margin --corner $$corner --at lvmode=1 || status=1; \
	  done; \
	  for corner in ss_cold_fast ss_light_wires ff_heavy_wires; do \
	    $(SIGNOFF) sim benches/units/crossings.toml timing_unit access sense_margin --corner $$corner --at lvmode=0 || status=1; \
	  done; \
	  $(SIGNOFF) sim benches/units/crossings.toml snm write_margin --samples 30 --corner $(CROSSINGS) || status=1; \
	  exit $$status; \
	} > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# read energy by block group, outside CI
energy-split: netlists layout
	$(PYTHON) benches/energy_split.py

# the real-number model's march and reset testbenches on stand-in parameters, outside CI.
# iverilog only warns on a bad -P value and keeps the default, so any compiler message fails.
model:
	mkdir -p build/model
	@for top in tb_sram32x8 tb_reset; do \
	  options=$$(sed -n "s/^\([A-Z][A-Z_]*\)=/-P$$top.\1=/p" tests/cases/model_params.txt); \
	  iverilog -g2012 -I model -s $$top $$options -o build/model/$$top.vvp model/sram32x8.sv model/$$top.sv \
	    > build/model/$$top.compile.log 2>&1; status=$$?; cat build/model/$$top.compile.log; \
	  if [ $$status -ne 0 ] || [ -s build/model/$$top.compile.log ]; then exit 1; fi; \
	  vvp -n build/model/$$top.vvp > build/model/$$top.log 2>&1; status=$$?; cat build/model/$$top.log; \
	  if [ $$status -ne 0 ] || [ "$$(tail -n 1 build/model/$$top.log)" != "$$top: PASS" ]; then exit 1; fi; \
	done

# the model's parameter sets at every corner (model/sram32x8_corners.svh), outside CI. The model
# bench in CI reads their macro figures back where it runs no macro. Every corner runs in both
# modes with the macro (MODEL_MACRO=every), since a run's macro figures belong to its own mode.
# Away from tt the rows that compare with the transistors measure nothing and signoff sim exits 1,
# so its status is ignored here and gen_corners.py judges the runs: every set from a run in its
# own mode whose march passed.
model-params: netlists layout
	-MODEL_MACRO=every $(SIGNOFF) sim -j 2 signoff/sram.toml model --corner tt,ss,ff,sf,fs --at lvmode=0,1 --out build/model-params/runs
	$(PYTHON) model/gen_corners.py model/sram32x8_corners.svh build/model-params/runs

# the datasheet's plots (doc/*.png, needs matplotlib) and the clock high time, outside CI
plots: netlists layout
	$(PYTHON) doc/plots.py

clock-high: netlists layout
	$(PYTHON) benches/units/clock_high.py

# the shortest clock low and clock period at ss and sf, -40 C, each mode's lowest supply, outside CI
clock-low: netlists layout
	$(PYTHON) benches/units/clock_low.py

# reads and writes whose inputs move as CLK falls, after each mode's minimum clock low, at ss and
# sf, -40 C and ff, 85 C, both modes, outside CI
input-window: netlists layout
	$(PYTHON) benches/units/input_window.py

# a read with CLK held high for 20 us at ff and at tt, 85 C, both modes, outside CI
clock-hold-long: netlists layout
	$(SIGNOFF) sim benches/units/hold.toml clock_hold_long --corner ff,tt_hot -j 4

# deselected cycles on a running clock at ss and ff, both modes, outside CI
ce-idle: netlists layout
	$(SIGNOFF) sim benches/units/idle.toml ce_idle --corner ss,ff -j 4

# power-up and the idle supply step at the corners that CI leaves out
power-corners: netlists layout
	$(SIGNOFF) sim -j $(JOBS) signoff/sram.toml power_up_idle --corner ss,ff,sf,fs

signoff: netlists layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: generated test signoff

clean:
	rm -rf build
