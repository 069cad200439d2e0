SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
CARGO ?= cargo
WAIRN := target/release/wairn

vpath %.toml cells tests/cases/mos tests/cases/ring
CELL_FILES := $(wildcard cells/*.toml tests/cases/mos/*.toml tests/cases/ring/*.toml)
CELLS := $(basename $(notdir $(CELL_FILES)))
VIEWS := $(foreach cell,$(CELLS),build/gds/$(cell).gds build/spice/$(cell).spice build/lef/$(cell).lef)
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all check unit check-geometry test-benches signoff bench clean
.DELETE_ON_ERROR:

all: $(VIEWS)

$(WAIRN): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

build/gds/%.gds build/spice/%.spice build/lef/%.lef: %.toml $(WAIRN)
	$(WAIRN) build --out build $<

check: unit check-geometry test-benches signoff

unit:
	$(CARGO) test --release --locked

check-geometry: all
	$(WAIRN) check --gds build/gds $(CELL_FILES)

test-benches: $(WAIRN)
	WAIRN=$(WAIRN) benches/test_mirror.sh

# Each run's output and its duration in seconds are kept in build/logs for .ci/run.
signoff: $(CONFIGS:%=build/logs/%.signoff)

build/logs/%.signoff: signoff/%.toml all FORCE
	@mkdir -p build/logs
	@rm -f build/logs/$*.seconds
	@start=$$(date +%s); \
	signoff run $< 2>&1 | tee build/logs/$*.out; \
	echo $$(( $$(date +%s) - start )) > build/logs/$*.seconds

FORCE:

BENCH_CASES ?= tests/cases/mos

bench: $(WAIRN)
	WAIRN=$(WAIRN) bench/run.sh $(BENCH_CASES) build/bench

clean:
	rm -rf build
