# ============================================================================
# Makefile  Build and test HORIM's cells and views
# ============================================================================

PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export CARGO_HOME ?= $(CURDIR)/.cargo-home

HORIM   := target/release/horim
SOURCES := Cargo.toml Cargo.lock $(wildcard horim/src/*.rs)

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

all: build/netlist/dac_array.spice build/gds/dac_array.gds

$(HORIM): $(SOURCES)
	cargo build --release --locked
	touch $@

build/gds/dac_unit.gds build/gds/dac_unit.json &: cells/dac_unit.py design/dac.toml
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r cells/dac_unit.py -rd design=design/dac.toml -rd out=build/gds

build/gds/dac_array.gds: build/gds/dac_unit.gds build/gds/dac_unit.json design/dac.toml $(HORIM)
	$(HORIM) tile

build/netlist/dac_array.spice: design/dac.toml $(HORIM)
	$(HORIM) netlist

# ---------------------------------------------------------------------------
# Test
# ---------------------------------------------------------------------------

test: all
	cargo test --release --locked
	$(HORIM) check centroid build/gds/dac_array.gds
	$(HORIM) check guard-ring build/gds/dac_array.gds
	signoff run signoff/cm_control.toml

clean:
	rm -rf build

.PHONY: all test clean
