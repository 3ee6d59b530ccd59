# ============================================================================
# Makefile  Build and test HORIM's cells and views
# ============================================================================

PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export CARGO_HOME ?= $(CURDIR)/.cargo-home

HORIM   := target/release/horim

# The kit's PCell library writes a file of a fixed name in /tmp and deletes
# it, so two KLayout runs that start together can lose the PCells. Every
# KLayout run of the build takes this lock, also across fault copies.
KLAYOUT := flock /tmp/horim-klayout.lock env KLAYOUT_PATH=$(KLAYOUT_PATH) klayout
SOURCES := Cargo.toml Cargo.lock horim/Cargo.toml $(wildcard horim/src/*.rs)
TABLES  := build/tables/sg13_lv_pmos_tt.tbl

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

all: build/netlist/dac_array.spice build/netlist/detect.spice build/netlist/error_amp.spice build/gds/dac_array.gds build/horim/predictions.csv build/gds/cm_adjust.gds

# One target stands for every table that `horim tables` writes in one run.
# The tables and sizes follow their own sources, so that a change elsewhere
# in HORIM does not rerun the sweeps.
$(TABLES): design/tables.toml horim/src/sweep.rs horim/src/spice.rs horim/src/table.rs | $(HORIM)
	$(HORIM) tables

build/horim/sizes.json build/horim/detect_report.txt build/horim/detect_predictions.csv build/horim/detect_bench.sp &: design/dac.toml design/cm_adjust.toml design/detect.toml design/bias.toml design/error_amp.toml $(TABLES) horim/src/size.rs horim/src/cm_adjust.rs $(wildcard horim/src/detect/*.rs) horim/src/design.rs horim/src/device.rs horim/src/sizes.rs horim/src/bias.rs horim/src/error_amp.rs | $(HORIM)
	$(HORIM) size

build/horim/predictions.csv build/horim/cm_adjust_bias.sp &: build/horim/sizes.json design/bias.toml design/error_amp.toml $(TABLES) | $(HORIM)
	$(HORIM) predict

$(HORIM): $(SOURCES)
	cargo build --release --locked
	touch $@

build/gds/dac_unit.gds build/gds/dac_unit.json &: cells/dac_unit.py cells/drawing.py build/horim/sizes.json
	$(KLAYOUT) -zz -r cells/dac_unit.py -rd sizes=build/horim/sizes.json -rd out=build/gds

build/gds/dac_array.gds: build/gds/dac_unit.gds build/gds/dac_unit.json build/horim/sizes.json design/dac.toml $(HORIM)
	$(HORIM) tile

build/gds/cm_adjust_core.gds build/gds/cm_adjust_core.json &: cells/cm_adjust_core.py cells/drawing.py build/horim/sizes.json
	$(KLAYOUT) -zz -r cells/cm_adjust_core.py -rd sizes=build/horim/sizes.json -rd out=build/gds

build/gds/cm_adjust.gds: build/gds/cm_adjust_core.gds build/gds/cm_adjust_core.json build/gds/dac_array.gds build/gds/dac_unit.json $(HORIM)
	$(HORIM) compose cm-adjust

NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,dac_array cm_adjust detect bias error_amp track_hold))

$(NETLISTS) &: build/horim/sizes.json design/dac.toml $(HORIM)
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

# Draws the unit for every size case in tests/cases/dac_sizes/ and runs the
# kit's DRC on both cells. One target per case, unit-size-NAME, so that
# `make -j4 unit-sizes` runs four cases at a time. Kept out of test.

PYTHON_EXE ?= python3
DRC        := $(PYTHON_EXE) $(KLAYOUT_PATH)/tech/drc/run_drc.py
SIZES_DIR  ?= build/unit_sizes
SIZE_CASES := $(sort $(basename $(notdir $(wildcard tests/cases/dac_sizes/*.toml))))
SIZE_RUNS  := $(addprefix unit-size-,$(SIZE_CASES))

# summary, failed if any case failed
unit-sizes: $(SIZE_RUNS)
	@[ -n "$(SIZE_CASES)" ] || { echo "unit-sizes: no size cases in tests/cases/dac_sizes"; exit 1; }; \
	failed=0; \
	echo "Unit sizes summary"; \
	for name in $(SIZE_CASES); do \
	    cat $(SIZES_DIR)/$$name.result 2>/dev/null \
	        || { echo "$$name: no result"; failed=$$((failed + 1)); continue; }; \
	    [ ! -e $(SIZES_DIR)/$$name.failed ] || failed=$$((failed + 1)); \
	done; \
	echo "$$failed of $(words $(SIZE_CASES)) cases failed"; \
	[ $$failed -eq 0 ]

# A case writes its lines to NAME.result, marks a failure with NAME.failed
# and exits 0, so that one failed case does not stop the others.
#
# A unit script that exits 0 without a GDS counts as failed too.
#
# The DRC runner exits 1 for violations and for errors alike, and a rule
# table that crashes is left out of the merged report; the log tells them
# apart. A lone unit has no substrate tie, so LU.b is named, not judged.
$(SIZE_RUNS): unit-size-%:
	@name=$*; out=$(SIZES_DIR)/$*; result=$(SIZES_DIR)/$*.result; \
	note() { echo "$$1" | tee -a $$result.part; }; \
	fail() { note "$$1"; touch $(SIZES_DIR)/$$name.failed; }; \
	rm -rf $$out $$result $$result.part $(SIZES_DIR)/$$name.failed; \
	mkdir -p $$out; \
	\
	$(KLAYOUT) -zz -r cells/dac_unit.py \
	    -rd sizes=tests/cases/dac_sizes/$$name.toml -rd out=$$out > $$out/unit.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || [ ! -f $$out/dac_unit.gds ]; then \
	    fail "$$name: unit script failed (exit $$status), see $$out/unit.log"; \
	    mv $$result.part $$result; exit 0; \
	fi; \
	\
	for cell in dac_unit dac_dummy; do \
	    log=$$out/$$cell.log; report=$$out/$$cell/dac_unit_$${cell}_full.lyrdb; \
	    $(DRC) --path=$$out/dac_unit.gds --topcell=$$cell --run_dir=$$out/$$cell \
	        --no_density --mp=2 > $$log 2>&1; \
	    status=$$?; \
	    if grep -q "generated an exception\|Error parsing" $$log \
	        || { [ $$status -ne 0 ] && ! grep -q "Violations were detected" $$log; }; then \
	        fail "$$name $$cell: DRC run failed (exit $$status), see $$log"; continue; \
	    fi; \
	    if [ ! -f $$report ]; then \
	        fail "$$name $$cell: no DRC report, see $$log"; continue; \
	    fi; \
	    \
	    found=$$(grep -o "<category>[^<]*</category>" $$report | sed "s/<[^>]*>//g; s/^'//; s/'$$//"); \
	    others=$$(echo "$$found" | grep -vxF -e LU.b -e ""); \
	    rules=$$(echo "$$found" | grep -v "^$$" | sort | uniq -c | awk '{ printf " %s (%s)", $$2, $$1 }'); \
	    if [ -n "$$others" ]; then \
	        fail "$$name $$cell: DRC failed:$$rules"; \
	    elif [ $$status -ne 0 ] && [ -z "$$found" ]; then \
	        fail "$$name $$cell: DRC failed, but no rule found in $$report"; \
	    elif [ -n "$$found" ]; then \
	        note "$$name $$cell: clean except LU.b (lone unit without substrate tie, not judged)"; \
	    else \
	        note "$$name $$cell: DRC clean"; \
	    fi; \
	done; \
	mv $$result.part $$result

.PHONY: unit-sizes $(SIZE_RUNS)

# ---------------------------------------------------------------------------
# Table subset of the unit tests
# ---------------------------------------------------------------------------

# Rewrites the committed tables in tests/cases/tables/ from subset.toml.

subset-tables: $(HORIM)
	$(HORIM) tables --grid tests/cases/tables/subset.toml --out build/tables_subset
	cp build/tables_subset/*.tbl tests/cases/tables/

.PHONY: subset-tables
