# ============================================================================
# Makefile  Build and test HORIM's cells and views
# ============================================================================

PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export CARGO_HOME ?= $(CURDIR)/.cargo-home

HORIM   := target/release/horim
SOURCES := Cargo.toml Cargo.lock horim/Cargo.toml $(wildcard horim/src/*.rs)
TABLES  := build/tables/sg13_lv_pmos_tt.tbl

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

all: build/netlist/dac_array.spice build/gds/dac_array.gds

# One target stands for every table that `horim tables` writes in one run.
# The tables and sizes follow their own sources, so that a change elsewhere
# in HORIM does not rerun the sweeps.
$(TABLES): design/tables.toml horim/src/sweep.rs horim/src/spice.rs horim/src/table.rs | $(HORIM)
	$(HORIM) tables

build/horim/sizes.json: design/dac.toml $(TABLES) horim/src/size.rs horim/src/design.rs | $(HORIM)
	$(HORIM) size

$(HORIM): $(SOURCES)
	cargo build --release --locked
	touch $@

build/gds/dac_unit.gds build/gds/dac_unit.json &: cells/dac_unit.py build/horim/sizes.json
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r cells/dac_unit.py -rd sizes=build/horim/sizes.json -rd out=build/gds

build/gds/dac_array.gds: build/gds/dac_unit.gds build/gds/dac_unit.json build/horim/sizes.json design/dac.toml $(HORIM)
	$(HORIM) tile

build/netlist/dac_array.spice: build/horim/sizes.json design/dac.toml $(HORIM)
	$(HORIM) netlist

# ---------------------------------------------------------------------------
# Test
# ---------------------------------------------------------------------------

test: all
	cargo test --release --locked
	$(HORIM) check tables
	$(HORIM) check centroid build/gds/dac_array.gds
	$(HORIM) check guard-ring build/gds/dac_array.gds
	signoff run signoff/cm_control.toml

clean:
	rm -rf build

.PHONY: all test clean

# ---------------------------------------------------------------------------
# Unit sizes
# ---------------------------------------------------------------------------

# A lone unit has no substrate tie, so LU.b is ignored. The run takes about
# 5 min a case and is kept out of test.

PYTHON_EXE ?= python3
DRC        := $(PYTHON_EXE) $(KLAYOUT_PATH)/tech/drc/run_drc.py
SIZES_DIR  ?= build/unit_sizes

unit-sizes:
	@status=0; \
	for design in tests/cases/dac_sizes/*.toml; do \
	    name=$$(basename $$design .toml); out=$(SIZES_DIR)/$$name; \
	    rm -rf $$out; \
	    KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r cells/dac_unit.py -rd sizes=$$design -rd out=$$out \
	        || { echo "$$name: unit script failed"; status=1; continue; }; \
	    for cell in dac_unit dac_dummy; do \
	        $(DRC) --path=$$out/dac_unit.gds --topcell=$$cell --run_dir=$$out/$$cell \
	            --no_density --mp=2 > $$out/$$cell.log 2>&1; \
	        report=$$(ls $$out/$$cell/*_full.lyrdb 2>/dev/null) \
	            || { echo "$$name $$cell: no DRC report, see $$out/$$cell.log"; status=1; continue; }; \
	        rules=$$(grep -o "<category>'[^']*'</category>" $$report | cut -d"'" -f2 \
	            | grep -vxF LU.b | sort | uniq -c | awk '{ printf " %s (%s)", $$2, $$1 }'); \
	        if [ -n "$$rules" ]; then echo "$$name $$cell: DRC failed:$$rules"; status=1; \
	        else echo "$$name $$cell: DRC clean"; fi; \
	    done; \
	done; \
	exit $$status

.PHONY: unit-sizes

# ---------------------------------------------------------------------------
# Table subset of the unit tests
# ---------------------------------------------------------------------------

# Rewrites the committed tables in tests/cases/tables/ from subset.toml.

subset-tables: $(HORIM)
	$(HORIM) tables --grid tests/cases/tables/subset.toml --out build/tables_subset
	cp build/tables_subset/*.tbl tests/cases/tables/

.PHONY: subset-tables
