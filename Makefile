PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps gmid size layout ringdown swapped crossings recipe plots test check signoff pending clean

all: check

# SET-UP
build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

deps: build/deps.stamp

# SIZING
build/gmid/nmos_tt.npz: sizing/gmid_sweep.py build/deps.stamp
	$(PYTHON) sizing/gmid_sweep.py --jobs 2

gmid: build/gmid/nmos_tt.npz

size: gmid
	$(PYTHON) sizing/ota.py

# LAYOUT OF THE CORE
# Magic's netlist writes the array's units one by one; the simulated netlist merges the parallel ones.
LAYOUT := build/layout/core.gds
MERGED := build/layout/core_merged.spice

$(LAYOUT): layout/core.py build/deps.stamp
	$(PYTHON) layout/core.py $@

$(MERGED): $(LAYOUT) faintband/extracted.py $(wildcard circuits/*.sp) signoff/core.toml
	signoff extract signoff/core.toml core -D merged= --out build/signoff/core.extract
	$(PYTHON) -m faintband.extracted merge core build/extracted/core.spice $@

layout: $(MERGED)

# MAIN JOB, the ring-down of the resonator core and its figures
ringdown: deps layout
	signoff sim signoff/channel.toml ringdown --corner $(CORNER)

# TEST CASE OF THE FIT, the ring-down with p1 and p2 exchanged beside the normal one
swapped: deps layout
	signoff sim signoff/channel.toml ringdown --corner tt --out build/signoff/swapped.normal
	signoff sim signoff/extra/extra.toml ringswap --corner tt --out build/signoff/swapped.exchanged
	$(PYTHON) tests/cases/ring_phase_ends.py build/signoff/swapped.normal/spec/ringdown/tt/ring.txt \
		build/signoff/swapped.exchanged/spec/ringswap/tt/ringswap.txt > tests/cases/ring_phase_ends.txt

# STEP RECIPE, v1 after the packet against the 10 ns cap at reltol=1e-4, over 40 periods of the core and the channel's fit window
RELATIVE := sed -e 's\#include \.\./\#include ../../\#' -e 's\#include \([a-z0-9]*\.inc\)\#include ../../benches/\1\#'

recipe: deps layout
	mkdir -p build/recipe
	$(RELATIVE) -e 's/^\.tran .*/.tran 0.1u 1.5m 0 1u uic/' benches/ringdown.sp > build/recipe/core_recipe.sp
	$(RELATIVE) -e 's/^\.tran .*/.tran 0.1u 1.5m 0 10n uic/' -e '/^\.options/d' benches/ringdown.sp > build/recipe/core_strict.sp
	$(RELATIVE) benches/channel.sp > build/recipe/channel_recipe.sp
	$(RELATIVE) -e 's/^\.tran .*/.tran 0.1u 0.85m 0 10n uic/' benches/channel.sp > build/recipe/channel_strict.sp
	for bench in core_recipe core_strict channel_recipe channel_strict; do \
		signoff sim signoff/extra/extra.toml $$bench --corner tt --out build/signoff/recipe.$$bench > build/recipe/$$bench.log 2>&1 & \
	done; wait
	$(PYTHON) -m faintband.recipe core build/signoff/recipe.core_recipe/spec/core_recipe/tt/ring.txt \
		build/signoff/recipe.core_strict/spec/core_strict/tt/ring.txt
	$(PYTHON) -m faintband.recipe channel build/signoff/recipe.channel_recipe/spec/channel_recipe/tt/channel.txt \
		build/signoff/recipe.channel_strict/spec/channel_strict/tt/channel.txt

# CROSSINGS, the shortest bench of each block beyond the three corners of CI
CROSSINGS := fast_low slow_bcs fast_wcs
CROSSING_BENCHES := pm offset decoder coeff startup envelope

crossings: deps layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/extra/extra.toml $$bench --corner $$corner --out build/signoff/crossings.$$bench.$$corner \
			> build/crossings/$$bench.$$corner.log 2>&1 & \
	done; wait; done
	grep -h "^row" build/crossings/*.log

# PLOTS OF THE DATASHEET, from the run folders that doc/plots.py names
plots: deps
	$(PYTHON) doc/plots.py

# TESTS
test: deps
	$(PYTHON) -m pytest -q tests

# The configurations run side by side and print their tables in turn. The core's runs take three
# jobs, one for each corner of its ring, and the channel's one for every core. The machine is
# oversubscribed while the core's runs last, so no core stands idle once they end.
CORE_JOBS := 3
CHANNEL_JOBS := $(shell nproc)

signoff: deps layout
	@mkdir -p build/runs
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		jobs=$$([ $$name = core ] && echo $(CORE_JOBS) || echo $(CHANNEL_JOBS)); \
		(signoff run -j $$jobs $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.rc) & \
	done; wait
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		cat build/runs/$$name.log; [ "$$(cat build/runs/$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

check: size test
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build spec
