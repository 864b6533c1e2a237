# PYTHON ENVIRONMENT
# The environment is built from the first python3 on PATH outside build/venv, because a rebuild
# deletes the old environment first. HOST_PYTHON=/path/to/python3 picks another.
VENV := $(CURDIR)/build/venv
VENV_BIN := $(VENV)/bin
ifndef HOST_PYTHON
HOST_PYTHON := $(shell PATH='$(subst $(VENV_BIN):,,$(PATH))' command -v python3)
endif

# The sign-off benches call python3 from PATH, so the environment comes first for every recipe.
export PATH := $(VENV_BIN):$(subst $(VENV_BIN):,,$(PATH))

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_CORNERS := sf_cold ss_cold fs_hot

USER_STIMULUS := build/column_stimulus
SEARCH_DIR ?= build/search_checks
CROSSINGS_DIR ?= build/crossings
CROSSING_BENCHES := comparator_latch driver_settling reset_settling bitcell_write array_transfer

.PHONY: all venv rtl netlists layout column test unit signoff plots budget blocks crossings search-checks clean

all: column

venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	@test -n "$(HOST_PYTHON)" || { echo "no python3 on PATH to build $(VENV) from" >&2; exit 1; }
	@echo "venv: $(VENV) from $(HOST_PYTHON) and requirements.txt; about 20 s"
	rm -rf $(VENV)
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV_BIN)/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# BUILD
rtl: build/rtl/solcim_sar.vvp

# The clock gate is the kit's cell, read from its functional Verilog as a library
# so that solcim_sar stays the only top module that d_cosim finds.
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/rtl/solcim_sar.vvp: rtl/solcim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s solcim_sar -o $@ $< \
		-l $(CELL_VERILOG)/primitives.v -l $(CELL_VERILOG)/sky130_fd_sc_hd.v

# SYNTHESISED LOGIC
# The kit's cells at transistor level for the standby bench, from Yosys at the typical corner.
.PHONY: synth flow
synth: build/logic/solcim_sar.spice

build/logic/solcim_sar.spice: rtl/solcim_sar.sv flow/synth.tcl flow/cells_spice.py | venv
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth.tcl
	$(PYTHON) flow/cells_spice.py build/logic/solcim_sar.json $@

# generated netlists, built apart so that sign-off compares them with the committed ones
netlists: venv
	$(PYTHON) cells/make_column.py build/netlists
	$(PYTHON) cells/make_cap_array.py build/netlists
	$(PYTHON) benches/stimulus.py build/netlists
	$(PYTHON) benches/array_stimulus.py build/netlists

# DRAWN CELLS
# The array, the comparator and the plate reset; the last two take the kit's devices from Magic.
# The environment's python3 draws them unless PYTHON_EXE names another Python with the klayout module.
layout: $(if $(PYTHON_EXE),,venv)
	@python=$${PYTHON_EXE:-python3}; \
	$$python -c 'import klayout.db' 2>/dev/null || { echo "$$python has no klayout module: set PYTHON_EXE" >&2; exit 1; }; \
	$$python layout/draw_cap_array.py build/gds/solcim_cap_array.gds && \
	$$python layout/draw_comparator.py build/gds/solcim_comparator.gds && \
	$$python layout/draw_plate_reset.py build/gds/solcim_plate_reset.gds

# WHOLE COLUMN AT THE TYPICAL CORNER
# make column WEIGHTS=3,12,5,10,15,0,9,14 ACT=0xa5 converts the user's own weights and activations,
# and ACT4=15,0,7,3,12,1,9,4 four-bit activations bit-serially.
column: venv
ifeq ($(strip $(WEIGHTS)$(ACT)$(ACT4)),)
	@echo "column: the whole column on transistors at tt, default weights, 14 conversions; about 4 minutes before the codes print"
	@$(MAKE) --no-print-directory rtl layout
	$(SIGNOFF) sim signoff/solcim.toml column_function --corner tt --out build/column
	cat build/column/spec/column_function/tt/post.log
else
	@$(PYTHON) benches/stimulus.py $(if $(WEIGHTS),--weights "$(WEIGHTS)") $(if $(ACT),--act "$(ACT)") \
		$(if $(ACT4),--act4 "$(ACT4)") $(USER_STIMULUS)
	@echo "column: the whole column on transistors at tt; about 30 s, and 10 s more for each further conversion"
	@$(MAKE) --no-print-directory rtl layout
	$(SIGNOFF) sim signoff/solcim.toml column_user --corner tt --out build/column
	cat build/column/spec/column_user/tt/post.log
endif

# TESTS
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed once all end.
# The column's configuration has most of the work; the drawn cells' run at a lower priority, so
# that they take the cores that the column's benches leave, most of them near its end.
signoff: venv rtl netlists layout synth
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in solcim) run="$(SIGNOFF) run";; *) run="nice -n 10 $(SIGNOFF) run";; esac; \
		echo "== $$run $$config, log in build/logs/$$name.log"; \
		( $$run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# OUTSIDE CI
# The datasheet's plots come from the last run of signoff/solcim.toml under build/signoff.
plots: venv
	$(PYTHON) doc/plots.py

budget: venv
	$(PYTHON) budget/budget.py

# The stock OpenROAD flow on the logic and its slack and power, about two minutes in build/flow.
flow: venv
	$(PYTHON) flow/run.py

blocks: venv
	@for corner in $(BLOCK_CORNERS); do \
		$(SIGNOFF) sim signoff/solcim.toml comparator_latch --corner $$corner; \
		$(SIGNOFF) sim signoff/solcim.toml driver_settling --corner $$corner; \
	done
	$(SIGNOFF) sim signoff/solcim.toml comparator_energy --corner tt
	$(SIGNOFF) sim signoff/solcim.toml comparator_noise --corner tt
	$(SIGNOFF) sim signoff/solcim.toml reset_settling --corner ss_cold

# The block benches at the crossings of the specification's ranges, the array extracted and the rest schematic.
crossings: venv layout
	@echo "crossings: $(CROSSING_BENCHES) at four corners of benches/crossings.toml; about a minute"
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) -j 2 --out $(CROSSINGS_DIR)
	cat $(CROSSINGS_DIR)/spec/table.md

# SEARCH CHECKS
# The count-60 vref_dac search at tt on the schematic without mismatch, on the design and on copies
# carrying a deliberate error each, then the search at count 4. make -j2 runs two at a time.
SEARCH_COPIES := half_unit_0p7 half_unit_0p3 search_no_step
search_file_half_unit_0p7 := cells/solcim_cap_array.spice
search_file_half_unit_0p3 := cells/solcim_cap_array.spice
search_file_search_no_step := benches/column_mismatch.sp

search-checks: venv search-check-design search-check-low_count $(addprefix search-check-,$(SEARCH_COPIES))
	@$(PYTHON) benches/measure.py search_checks $(SEARCH_DIR) > $(SEARCH_DIR)/results.txt; \
	status=$$?; cat $(SEARCH_DIR)/results.txt; exit $$status

search-check-design: venv rtl
	@echo "search-checks: five vref_dac searches at tt on the schematic, about 3 minutes each"
	@rm -rf $(SEARCH_DIR)/design && mkdir -p $(SEARCH_DIR)
	-$(SIGNOFF) sim signoff/solcim.toml column_mismatch --corner tt --schematic --samples 0 \
		--out $(SEARCH_DIR)/design > $(SEARCH_DIR)/design.log 2>&1

search-check-low_count: venv rtl
	@rm -rf $(SEARCH_DIR)/low_count && mkdir -p $(SEARCH_DIR)
	-$(SIGNOFF) sim signoff/solcim.toml column_mismatch_low --corner tt --schematic --samples 0 \
		--out $(SEARCH_DIR)/low_count > $(SEARCH_DIR)/low_count.log 2>&1

# Each copy holds the working tree and the built logic, with one file edited by its sed script.
search-check-%: venv rtl
	@test -n "$(search_file_$*)" || { echo "no search check named $*"; exit 1; }
	rm -rf $(SEARCH_DIR)/$* && mkdir -p $(SEARCH_DIR)/$*/build/rtl
	rsync -a --exclude /build --exclude /.git ./ $(SEARCH_DIR)/$*/
	cp build/rtl/solcim_sar.vvp $(SEARCH_DIR)/$*/build/rtl/
	sed -i -f tests/cases/$*.sed $(SEARCH_DIR)/$*/$(search_file_$*)
	@! cmp -s $(search_file_$*) $(SEARCH_DIR)/$*/$(search_file_$*) || { echo "tests/cases/$*.sed changed nothing"; exit 1; }
	-cd $(SEARCH_DIR)/$* && $(SIGNOFF) sim signoff/solcim.toml column_mismatch --corner tt --schematic --samples 0 \
		--out ../$*.run > ../$*.log 2>&1

clean:
	rm -rf build
