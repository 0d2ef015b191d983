# ProbeCap flow

SHELL := /bin/bash
.DELETE_ON_ERROR:

BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
PROBECAP := $(CMAKE_BUILD)/probecap
JOBS ?= 2

# ccache under build/ with paths taken relative to the project, so that a copy of the
# project with its build/ folder (a planted fault) compiles only what its patch changed
export CCACHE_DIR := $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1
# ccache hashes the locale variables, so fix them to keep a fault's copy on the same keys
export LANG := C
export LC_ALL := C
export LC_CTYPE := C
export LC_MESSAGES := C
LAUNCHER := $(if $(shell command -v ccache),-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)

# LIBRARIES, CORNERS, SCENARIOS, CELLS, AGEING_SCENARIOS, EXTRACTED_SCENARIO and EXTRACTED_CORNERS come from
# config/probecap.toml through
# build/lists.mk, which the binary writes. On a clean clone make builds the binary, writes
# the list and reads the Makefile again. Goals that need no list skip the include, so that
# make clean builds nothing and make check compiles in its own timed build step.
LISTS := $(BUILD)/lists.mk
NO_LISTS := clean check test signoff-config benchmark extract $(PROBECAP)
ifneq ($(filter-out $(NO_LISTS),$(or $(MAKECMDGOALS),all)),)
include $(LISTS)
endif

# pairs written by the flow
# corners that a scenario writes: the extracted scenario leaves out those whose model misses
scenario_corners = $(if $(filter $(1),$(EXTRACTED_SCENARIO)),$(EXTRACTED_CORNERS),$(CORNERS))
LIBS := $(foreach scenario,$(SCENARIOS),$(foreach library,$(LIBRARIES),$(foreach corner,$(call scenario_corners,$(scenario)),$(BUILD)/lib/$(scenario)/$(library)__$(corner).lib)))
EXTRACTED := $(filter $(EXTRACTED_SCENARIO),$(SCENARIOS))
AGED_SCENARIOS := $(filter-out fresh $(EXTRACTED),$(SCENARIOS))

.PHONY: all test signoff signoff-config check samples clean FORCE

all: $(LIBS)

# binary, rebuilt whenever a source changes
$(PROBECAP): FORCE
	@test -f $(CMAKE_BUILD)/CMakeCache.txt || cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo $(LAUNCHER)
	@cmake --build $(CMAKE_BUILD) -j $(JOBS) --target probecap

$(LISTS): $(PROBECAP) config/probecap.toml
	@mkdir -p $(@D)
	$(PROBECAP) list --make > $@.tmp && mv $@.tmp $@

# kit reading and netlists
$(BUILD)/prepare.stamp: $(PROBECAP) config/probecap.toml
	$(PROBECAP) prepare
	@touch $@

# netlists extracted by Magic from the kit's layouts, held to the plain ones
.PHONY: extract
extract: $(BUILD)/netlists/extracted.stamp

$(BUILD)/netlists/extracted.stamp: $(BUILD)/prepare.stamp $(PROBECAP) scripts/magic/extract.tcl config/probecap.toml
	$(PROBECAP) extract
	@touch $@

# input-charge bench, every cell of a scenario in one job pool
$(BUILD)/cells/%.stamp: $(BUILD)/prepare.stamp $(PROBECAP) decks/input_charge.sp.in config/probecap.toml config/cells.toml
	$(PROBECAP) characterise --scenario $*
	@touch $@

# an aged scenario's bench runs on its aged netlists, the extracted one's on the netlists of make extract
$(foreach scenario,$(AGED_SCENARIOS),$(eval $(BUILD)/cells/$(scenario).stamp: $(BUILD)/netlists/$(scenario).stamp))
$(foreach scenario,$(EXTRACTED),$(eval $(BUILD)/cells/$(scenario).stamp: $(BUILD)/netlists/extracted.stamp))

# merged library: header, cell groups, closing brace
$(BUILD)/lib/%.lib: $(foreach scenario,$(SCENARIOS),$(BUILD)/cells/$(scenario).stamp)
	@mkdir -p $(@D)
	@scenario=$(firstword $(subst /, ,$*)); pair=$(notdir $*); \
	$(PROBECAP) header --scenario $$scenario --library $${pair%%__*} --corner $${pair#*__} > $@.tmp && \
	cat $(BUILD)/cells/$*/*.lib >> $@.tmp && echo "}" >> $@.tmp && mv $@.tmp $@
	@echo "merged $@"

# committed samples, fresh in liberty/ and every other scenario in liberty/SCENARIO/
samples: $(LIBS)
	@mkdir -p liberty
	@for lib in $(filter $(BUILD)/lib/fresh/%,$(LIBS)); do cp $$lib liberty/; echo "sample liberty/$$(basename $$lib)"; done
	@for lib in $(filter-out $(BUILD)/lib/fresh/%,$(LIBS)); do \
		folder=liberty/$$(basename $$(dirname $$lib)); mkdir -p $$folder; \
		cp $$lib $$folder/; echo "sample $$folder/$$(basename $$lib)"; \
	done

# aged netlists of each ageing scenario, from the fresh thresholds of the cells' devices
AGED_STAMPS := $(foreach scenario,$(AGEING_SCENARIOS),$(BUILD)/netlists/$(scenario).stamp)

.PHONY: age idvg
age: $(AGED_STAMPS)

$(BUILD)/netlists/%.stamp: $(BUILD)/prepare.stamp $(PROBECAP) decks/idvg.sp.in config/probecap.toml scenarios/%.toml
	$(PROBECAP) age --scenario $*
	@touch $@

# Id-Vg proof of every ageing scenario and reports/idvg.md
idvg: $(BUILD)/prepare.stamp
	$(PROBECAP) idvg

# inversion voltage of the inverters, fresh and aged, and reports/vinv.md
.PHONY: vinv vinv-bound
vinv: $(AGED_STAMPS)
	$(PROBECAP) vinv

# the class bound, measured again and stated in config/vinv_bound.toml; not part of make check
vinv-bound: $(AGED_STAMPS)
	$(PROBECAP) vinv --write-bound

# written values against a direct ngspice run
.PHONY: check-direct
check-direct: $(LIBS)
	@status=0; for scenario in $(SCENARIOS); do $(PROBECAP) check-direct --scenario $$scenario || status=1; done; exit $$status

test: $(PROBECAP)
	@cmake --build $(CMAKE_BUILD) -j $(JOBS) --target probecap_tests
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j $(JOBS)

# one sign-off configuration for the fresh libraries, one for each aged scenario and one for
# the extracted libraries
SIGNOFF_CONFIGS := signoff/probecap.toml $(foreach scenario,$(AGED_SCENARIOS),signoff/$(scenario).toml) \
  $(if $(EXTRACTED),signoff/probecap_extracted.toml)

# The fresh copies go outside build/signoff/, which signoff empties on each run. Every
# configuration runs whole, even after another one has failed.
signoff: $(LIBS) $(AGED_STAMPS)
	$(PROBECAP) signoff-config --output-dir $(BUILD)/signoff-config
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# committed sign-off configurations, written from the lists, config/vinv_bound.toml and the
# faults files in signoff/
signoff-config: $(PROBECAP)
	$(PROBECAP) signoff-config

# the README's test command
check:
	@scripts/timed.sh build $(MAKE) --no-print-directory $(PROBECAP)
	@scripts/timed.sh unit-tests $(MAKE) --no-print-directory test
	@scripts/timed.sh extract $(MAKE) --no-print-directory extract
	@scripts/timed.sh flow $(MAKE) --no-print-directory all
	@scripts/timed.sh age $(MAKE) --no-print-directory age
	@scripts/timed.sh idvg $(MAKE) --no-print-directory idvg
	@scripts/timed.sh vinv $(MAKE) --no-print-directory vinv
	@scripts/timed.sh check-direct $(MAKE) --no-print-directory check-direct
	@scripts/timed.sh findings $(MAKE) --no-print-directory findings
	@scripts/timed.sh map $(MAKE) --no-print-directory map
	@scripts/timed.sh readback $(MAKE) --no-print-directory readback
	@scripts/timed.sh signoff $(MAKE) --no-print-directory signoff
	@scripts/timed.sh pending scripts/check-pending.sh

clean:
	rm -rf $(BUILD)

# findings of every scenario, with the kit-median gates in the fresh and extracted reports
.PHONY: findings
findings: $(LIBS)
	@status=0; for scenario in $(SCENARIOS); do $(PROBECAP) findings --scenario $$scenario || status=1; done; exit $$status

# written libraries mapped by Yosys and read back by OpenSTA
.PHONY: map readback
map: $(LIBS)
	scripts/yosys/check_map.sh $(LIBS)

readback: $(LIBS)
	scripts/sta/check_readback.sh $(LIBS)

# ratios of the corner pair on the configured and the study models, reports/model_study.md;
# not part of make check
.PHONY: model-study
model-study: $(BUILD)/prepare.stamp
	$(PROBECAP) model-study

# ProbeCap's bench against one ngspice run per case and edge; not part of make check
.PHONY: benchmark
benchmark: $(PROBECAP)
	$(PROBECAP) benchmark --output reports/benchmark.md
