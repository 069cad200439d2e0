SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
CARGO ?= cargo
WAIRN := target/release/wairn

vpath %.toml cells tests/cases/mos tests/cases/ring tests/cases/pair tests/cases/mirror tests/cases/mim tests/cases/ota_ref
CELL_FILES := $(wildcard cells/*.toml tests/cases/mos/*.toml tests/cases/ring/*.toml tests/cases/pair/*.toml tests/cases/mirror/*.toml tests/cases/mim/*.toml tests/cases/ota_ref/*.toml)
CELLS := $(basename $(notdir $(CELL_FILES)))
VIEWS := $(foreach cell,$(CELLS),build/gds/$(cell).gds build/spice/$(cell).spice build/lef/$(cell).lef)
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

# pairs, mirrors and blocks among the cells of the primitives run
BALANCE_CONFIG ?= signoff/primitives.toml
BALANCE_JOBS ?= $(shell nproc)
LISTED_CELLS := $(shell sed -n '/^cells *= *\[/{:a;/\]/!{N;ba;};p;}' $(BALANCE_CONFIG) | grep -o '"[^"]*"' | tr -d '"') \
  $(shell awk '/^\[/ { inside = /^\[\[cell\]\]/ } inside && /^name *=/ { split($$0, part, "\""); print part[2] }' $(BALANCE_CONFIG))
LISTED_FILES := $(filter $(addprefix %/,$(addsuffix .toml,$(LISTED_CELLS))),$(CELL_FILES))
UNFILED_CELLS := $(filter-out $(basename $(notdir $(LISTED_FILES))),$(LISTED_CELLS))
BALANCE_FILES := $(if $(LISTED_FILES),$(shell grep -lE '^[[:space:]]*\[(pair|mirror|ota\.pair)\]' $(LISTED_FILES)))
BALANCE_CELLS := $(basename $(notdir $(BALANCE_FILES)))

.PHONY: all check unit check-geometry balance test-dummy-cost test-drain-capacitance test-benches test-corner-table corner-table reference reference-doc fit fit-doc table table-file size size-file signoff bench clean picture
.DELETE_ON_ERROR:

all: $(VIEWS)

$(WAIRN): $(SOURCES)
	$(CARGO) build --release --locked
	touch $@

build/gds/%.gds build/spice/%.spice build/lef/%.lef: %.toml $(WAIRN)
	$(WAIRN) build --out build $<

# The views of one sweep folder alone, such as make sweep-pair, for a planted fault
# that breaks the blocks built from that primitive.
sweep-%: $(WAIRN)
	$(MAKE) $(foreach file,$(wildcard tests/cases/$*/*.toml),build/gds/$(basename $(notdir $(file))).gds)

# The pictures of the two OTAs in the documents, committed with their script.
picture: build/gds/ota_ref.gds build/gds/ota_ln.gds
	$(PYTHON_EXE) doc/render_layout.py build/gds/ota_ref.gds doc/ota_ref.png
	$(PYTHON_EXE) doc/render_layout.py build/gds/ota_ln.gds doc/ota_ln.png

# The corner tables of doc/ota_ln.md, from the last signoff run of ota_ln and a run of
# the same benches on the generated netlist.
OTA_LN_SCHEMATIC := build/signoff/ota_ln.sim.op+ac+noise+offset+area/spec/values.csv

corner-table: all
	@[ -f build/signoff/ota_ln/spec/values.csv ] || { echo "make corner-table: no build/signoff/ota_ln/spec/values.csv; run signoff run signoff/ota_ln.toml first" >&2; exit 1; }
	signoff sim signoff/ota_ln.toml op ac noise offset area --schematic
	python3 doc/corner_table.py $(OTA_LN_SCHEMATIC) build/signoff/ota_ln/spec/values.csv signoff/ota_ln.limits.toml > build/ota_ln_corners.md
	@echo "wrote build/ota_ln_corners.md"

test-corner-table:
	tests/corner_table.sh

check: unit check-geometry balance test-dummy-cost test-drain-capacitance test-benches test-corner-table reference fit table size signoff

# The area tests read the extracted netlist of ota_ln.
unit: build/extracted/ota_ln.spice
	$(CARGO) test --release --locked

build/extracted/ota_ln.spice: build/gds/ota_ln.gds build/spice/ota_ln.spice
	signoff extract signoff/ota_ln.toml ota_ln

check-geometry: all
	$(WAIRN) check --gds build/gds $(CELL_FILES)

# A listed cell without a cell file could be a pair that is never measured.
balance: all
ifneq ($(strip $(UNFILED_CELLS)),)
	@echo "make balance: no cell file in CELL_FILES for $(UNFILED_CELLS), listed in $(BALANCE_CONFIG)" >&2
	@exit 1
else ifeq ($(strip $(BALANCE_CELLS)),)
	@echo "make balance: $(BALANCE_CONFIG) lists no pair, mirror or block cell, so nothing was measured"
else
	signoff extract $(BALANCE_CONFIG) $(BALANCE_CELLS)
	$(WAIRN) balance --jobs $(BALANCE_JOBS) $(BALANCE_FILES)
endif

# The drain capacitance that the own-diffusion dummies save on odd pairs, against a
# hand estimate.
DUMMY_COST_CELLS := pair_nlvt_w2p00_f3 pair_nlvt_w2p00_f3_own pair_nlvt_w0p42_f1 pair_nlvt_w0p42_f1_own

test-dummy-cost: $(WAIRN) $(foreach cell,$(DUMMY_COST_CELLS),build/gds/$(cell).gds build/spice/$(cell).spice)
	signoff extract --out build/signoff/dummy_cost.extract --to build/dummy_cost_extracted signoff/primitives.toml $(DUMMY_COST_CELLS)
	WAIRN=$(WAIRN) EXTRACTED=build/dummy_cost_extracted tests/dummy_cost.sh

# The absolute capacitance of x and out in ota_ln against a hand estimate from the
# drawn layout and the kit's model parameters. Its balance run has a folder of its own.
test-drain-capacitance: $(WAIRN) build/extracted/ota_ln.spice
	WAIRN=$(WAIRN) tests/drain_capacitance.sh

# The mim deck is compared with what its generator writes from build/spice, and the
# benches of ota_ln with the sizing's figures of the block built from cells/ota_ln.toml.
test-benches: $(WAIRN) all
	WAIRN=$(WAIRN) benches/test_mirror.sh
	WAIRN=$(WAIRN) benches/test_mim.sh
	benches/test_noise.sh
	benches/test_ota_benches.sh

# OTA-A and the lesson's variants B and C beside the published figures. A failed
# run fails, and the figures gate nothing.
REFERENCE_FILES := cells/ota_ref.toml tests/cases/ota_ref/ota_ref_p20x2_l8x1.toml tests/cases/ota_ref/ota_ref_p20x2_l8x2.toml

# `make check` runs these beside make balance, which extracts the same cells, so
# each extracts into folders of its own.
REFERENCE_EXTRACT := --out build/signoff/reference.extract --to build/reference/extracted

reference: $(WAIRN) build/gds/ota_ref.gds
	signoff extract $(REFERENCE_EXTRACT) signoff/primitives.toml ota_ref
	$(WAIRN) reference --extracted build/reference/extracted $(REFERENCE_FILES)

reference-doc: $(WAIRN) build/gds/ota_ref.gds
	signoff extract $(REFERENCE_EXTRACT) signoff/primitives.toml ota_ref
	$(WAIRN) reference --extracted build/reference/extracted --doc doc/reference.md $(REFERENCE_FILES)

# A new fit of every device, which must match the committed file and document.
fit: $(WAIRN)
	$(WAIRN) fit --out build/fit --file build/fit/noise_fit.toml --doc build/fit/noise_fit.md
	@diff -u models/noise_fit.toml build/fit/noise_fit.toml || { echo "make fit: models/noise_fit.toml differs from a new fit; make fit-doc writes it" >&2; exit 1; }
	@diff -u doc/noise_fit.md build/fit/noise_fit.md || { echo "make fit: doc/noise_fit.md differs from a new fit; make fit-doc writes it" >&2; exit 1; }

fit-doc: $(WAIRN)
	$(WAIRN) fit --out build/fit --doc doc/noise_fit.md
	$(PYTHON_EXE) doc/plot_noise_fit.py models/noise_fit.toml build/fit doc/noise_fit.svg

# New operating-point tables, which must match the committed file.
table: $(WAIRN)
	$(WAIRN) table --out build/table --file build/table/op_table.toml
	@diff -u models/op_table.toml build/table/op_table.toml || { echo "make table: models/op_table.toml differs from a new run; make table-file writes it" >&2; exit 1; }

table-file: $(WAIRN)
	$(WAIRN) table --out build/table --file models/op_table.toml

# A new sizing of the low-noise OTA, which must write the committed cell file and
# document again.
size: $(WAIRN)
	$(WAIRN) size ota_ln --out build/size --file build/size/ota_ln.toml --doc build/size/sizing.md
	@diff -u cells/ota_ln.toml build/size/ota_ln.toml || { echo "make size: cells/ota_ln.toml differs from a new sizing; make size-file writes it" >&2; exit 1; }
	@diff -u doc/sizing.md build/size/sizing.md || { echo "make size: doc/sizing.md differs from a new sizing; make size-file writes it" >&2; exit 1; }

size-file: $(WAIRN)
	$(WAIRN) size ota_ln --out build/size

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
	WAIRN=$(WAIRN) perf/run.sh $(BENCH_CASES) build/bench

clean:
	rm -rf build
