PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_CORNERS := sf_cold ss_cold fs_hot

.PHONY: all rtl netlists column test unit signoff budget blocks clean

all: column

# BUILD
rtl: build/rtl/solcim_sar.vvp

build/rtl/solcim_sar.vvp: rtl/solcim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# generated netlists, built apart so that sign-off compares them with the committed ones
netlists:
	$(PYTHON) cells/make_column.py build/netlists
	$(PYTHON) cells/make_cap_array.py build/netlists
	$(PYTHON) benches/stimulus.py build/netlists

# WHOLE COLUMN AT THE TYPICAL CORNER
column: rtl
	$(SIGNOFF) sim signoff/solcim.toml column_function --corner tt --out build/column
	cat build/column/spec/column_function/tt/post.log

# TESTS
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl netlists
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# OUTSIDE CI
budget:
	$(PYTHON) budget/budget.py

blocks:
	@for corner in $(BLOCK_CORNERS); do \
		$(SIGNOFF) sim signoff/solcim.toml comparator_latch --corner $$corner; \
		$(SIGNOFF) sim signoff/solcim.toml driver_settling --corner $$corner; \
	done
	$(SIGNOFF) sim signoff/solcim.toml comparator_energy --corner tt
	$(SIGNOFF) sim signoff/solcim.toml comparator_noise --corner tt
	$(SIGNOFF) sim signoff/solcim.toml reset_settling --corner ss_cold

clean:
	rm -rf build
