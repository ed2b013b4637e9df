# juradm build, tests and sign-off

PYTHON ?= python3
JOBS ?= 4
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.setup

.PHONY: setup tables test signoff sim clean crossings crossing-runs headroom

# patch plants the faults of the sign-off in a copy of the project
$(STAMP): requirements.txt
	@command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch >/dev/null; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

tables: $(STAMP)
	$(PYTHON) sizing/build_tables.py --jobs $(JOBS)

test: $(STAMP)
	$(PYTHON) -m pytest -v tests

signoff: $(STAMP) layout latchup
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config; status=$$?; \
	  table=build/signoff/$$name/spec/table.md; \
	  if [ -f $$table ]; then cat $$table; else echo "== no results table in $$table"; fi; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# drawn blocks: build/gds/CELL.gds, and their pictures under doc/
LAYOUT_CELLS := juradm_rc juradm_ota juradm_cmp
.PHONY: layout layout-pictures latchup
layout: $(STAMP)
	$(PYTHON) layout/juradm_layout.py $(LAYOUT_CELLS)

# the kit's latch-up rule LU.b at each part of N+Activ
# The kit's deck judges the rule per shape only, so this check stands beside it.
latchup: layout
	$(PYTHON) layout/latchup.py $(LAYOUT_CELLS)

layout-pictures: layout
	$(PYTHON) layout/plot.py $(LAYOUT_CELLS)

# wire capacitance of the comparator's signal nets, from signoff's extraction
.PHONY: net-capacitance
net-capacitance: layout
	signoff extract signoff/juradm_core.toml juradm_cmp
	$(PYTHON) layout/net_capacitance.py build/extracted/juradm_cmp.spice

# one bench at one corner while designing: make sim BENCH=loop_idle CORNER=tt
sim: $(STAMP)
	signoff sim signoff/juradm.toml $(BENCH) --corner $(CORNER) --samples 0 -j 1 --out build/sim-$(BENCH)-$(CORNER)

# crossings of the ranges and schematic headroom, outside CI
# make crossings JOBS=N runs N benches at once (default 2)
CROSSING_JOBS := $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)
CROSSINGS := slow_cold_fastrc fast_hot_low fast_slowrc sf_cold fs_cold
CROSSING_BENCHES := loop_idle comp_step ota_loop bias_up cmp_headroom ota_headroom
HEADROOM_CORNERS := tt slow slow_hot fast
HEADROOM_BENCHES := cmp_headroom ota_headroom
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log))
HEADROOM_RUNS := $(foreach corner,$(HEADROOM_CORNERS),$(foreach bench,$(HEADROOM_BENCHES),build/headroom/$(bench).$(corner).log))

# Every run starts afresh, and a failed simulation is recorded, not fatal,
# so the report lists it as a failure.
crossings: $(STAMP) layout
	rm -rf build/crossings
	mkdir -p build/crossings
	$(PYTHON) doc/crossings.py stamp build/crossings
	$(MAKE) --no-print-directory -j $(CROSSING_JOBS) crossing-runs
	$(PYTHON) doc/crossings.py report build/crossings doc/crossings.rst \
	  --corners $(CROSSINGS) --benches $(CROSSING_BENCHES)

crossing-runs: $(CROSSING_RUNS)

headroom: $(STAMP)
	rm -rf build/headroom
	mkdir -p build/headroom
	$(PYTHON) doc/crossings.py stamp build/headroom
	$(MAKE) --no-print-directory -j $(CROSSING_JOBS) $(HEADROOM_RUNS)
	$(PYTHON) doc/crossings.py headroom build/headroom doc/headroom.rst \
	  --corners $(HEADROOM_CORNERS) --benches $(HEADROOM_BENCHES)

# one bench at one corner into FOLDER/BENCH.CORNER.log, with its exit status
# The headroom benches read devices, so they run on the schematic. The others
# simulate the extraction of the drawn blocks, as the sign-off does.
define run_crossing
$(call logged_sim,design/crossings.toml,$(basename $*) --corner $(patsubst .%,%,$(suffix $*)) \
  $(if $(filter $(HEADROOM_BENCHES),$(basename $*)),--schematic))
endef

# one signoff sim: CONFIG, arguments and samples (default --samples 0 -j 1), into $@ with its
# exit status and time, --out beside it
# A failed run is recorded, not fatal, so the generated page lists it.
define logged_sim
@echo "== $(notdir $@)"; \
start=$$(date +%s); \
signoff sim $(1) $(2) $(if $(3),$(3),--samples 0 -j 1) --out $(basename $@) > $@.part 2>&1; \
status=$$?; \
echo "exit = $$status" >> $@.part; \
echo "seconds = $$(( $$(date +%s) - start ))" >> $@.part; \
mv $@.part $@; \
tail -n 3 $@
endef

build/crossings/%.log:
	$(run_crossing)

build/headroom/%.log:
	$(run_crossing)

clean:
	rm -rf build

# datasheet runs, outside CI: long records, DC sweep and schematic corners
# make long-records JOBS=N runs N at once (default 2); CONFIG must hold the model bench
CONFIG ?= signoff/juradm.toml
SIGNOFF_RUN ?= build/signoff/juradm
LONG_DIR ?= build/long
DC_DIR ?= build/dc
SCHEMATIC_DIR ?= build/schematic
SHEET_JOBS := $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)
SHEET_CORNERS := tt slow slow_hot fast
LONG_AMPLITUDES := 0.1 1
DC_POINTS := -0.75 -0.5 -0.25 0 0.25 0.5 0.75
SCHEMATIC_BENCHES := loop_idle comp_step
LONG_RUNS := $(foreach corner,$(SHEET_CORNERS),$(LONG_DIR)/model-$(corner).log $(LONG_DIR)/sweep.$(corner).json) \
  $(foreach amplitude,$(LONG_AMPLITUDES),$(LONG_DIR)/loop_sine.$(amplitude).log)
DC_RUNS := $(foreach point,$(DC_POINTS),$(DC_DIR)/loop_idle.$(point).log)
SCHEMATIC_RUNS := $(foreach corner,$(SHEET_CORNERS),$(foreach bench,$(SCHEMATIC_BENCHES),$(SCHEMATIC_DIR)/$(bench).$(corner).log))

.PHONY: long-records long-runs dc-sweep dc-runs schematic-corners schematic-runs datasheet datasheet-plots

long-records: $(STAMP) layout
	rm -rf $(LONG_DIR)
	$(PYTHON) doc/plots.py stamp $(LONG_DIR)
	$(MAKE) --no-print-directory -j $(SHEET_JOBS) long-runs
	$(PYTHON) doc/plots.py records $(LONG_DIR) doc/long_records.rst --amplitudes $(LONG_AMPLITUDES)

long-runs: $(LONG_RUNS)

# loop_idle at tt with a DC input, extracted as in CI
dc-sweep: $(STAMP) layout
	rm -rf $(DC_DIR)
	$(PYTHON) doc/plots.py stamp $(DC_DIR)
	$(MAKE) --no-print-directory -j $(SHEET_JOBS) dc-runs

dc-runs: $(DC_RUNS)

schematic-corners: $(STAMP)
	rm -rf $(SCHEMATIC_DIR)
	$(PYTHON) doc/plots.py stamp $(SCHEMATIC_DIR)
	$(MAKE) --no-print-directory -j $(SHEET_JOBS) schematic-runs

schematic-runs: $(SCHEMATIC_RUNS)

# every datasheet run and curve after a sign-off: make datasheet SIGNOFF_RUN=FOLDER
datasheet: long-records dc-sweep schematic-corners
	$(MAKE) --no-print-directory datasheet-plots

datasheet-plots: $(STAMP)
	$(PYTHON) doc/plots.py curves --signoff $(SIGNOFF_RUN) --long $(LONG_DIR) --amplitudes $(LONG_AMPLITUDES) \
	  --dc $(DC_DIR) --dc-points $(DC_POINTS) --schematic $(SCHEMATIC_DIR)

define sheet_run
$(call logged_sim,$(CONFIG),$(1))
endef

$(LONG_DIR)/model-%.log:
	$(call sheet_run,model --corner $*)

$(LONG_DIR)/sweep.%.json: $(LONG_DIR)/model-%.log
	$(PYTHON) doc/plots.py sweep $(LONG_DIR) $*

$(LONG_DIR)/loop_sine.%.log:
	$(call sheet_run,loop_sine --corner tt --at amplitude=$*)

$(DC_DIR)/loop_idle.%.log:
	$(call sheet_run,loop_idle --corner tt --at dc=$*)

$(SCHEMATIC_DIR)/%.log:
	$(call sheet_run,$(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --schematic)

# I/Q pair records, outside CI: iq_tone with mismatch samples and against input level at tt
# make iq-records JOBS=N runs N simulations at once (default 2). The mismatch command runs
# alone with -j N, then the level runs N at a time.
IQ_DIR ?= build/iq
IQ_AMPLITUDES := 0.1 0.25 0.5 0.71 0.9
IQ_LEVEL_RUNS := $(foreach amplitude,$(IQ_AMPLITUDES),$(IQ_DIR)/iq_tone.$(amplitude).log)

.PHONY: iq-records iq-level-runs
iq-records: $(STAMP) layout
	rm -rf $(IQ_DIR)
	$(PYTHON) doc/iq_records.py stamp $(IQ_DIR)
	$(MAKE) --no-print-directory $(IQ_DIR)/iq_tone.mismatch.log
	$(MAKE) --no-print-directory -j $(SHEET_JOBS) iq-level-runs
	$(PYTHON) doc/iq_records.py report $(IQ_DIR) --amplitudes $(IQ_AMPLITUDES); status=$$?; \
	  $(PYTHON) doc/iq_records.py spectrum $(IQ_DIR) && exit $$status

iq-level-runs: $(IQ_LEVEL_RUNS)

$(IQ_DIR)/iq_tone.mismatch.log:
	$(call logged_sim,$(CONFIG),iq_tone --corner tt,--samples 10 -j $(SHEET_JOBS))

$(IQ_DIR)/iq_tone.%.log:
	$(call logged_sim,$(CONFIG),iq_tone --corner tt --at amplitude=$*)

# CPU time of two whole CI runs, into doc/ci_time.rst: make ci-time LANDED=COMMIT
# Both clones run .ci/run one after the other, so keep the machine otherwise idle.
CI_TIME_DIR ?= /tmp/juradm-ci-time
.PHONY: ci-time
ci-time:
	@[ -n "$(LANDED)" ] || { echo "ci-time: give the landed commit, make ci-time LANDED=COMMIT" >&2; exit 1; }
	@case "$(abspath $(CI_TIME_DIR))/" in "$(CURDIR)"/*) echo "ci-time: CI_TIME_DIR must lie outside the work tree" >&2; exit 1;; esac
	rm -rf $(CI_TIME_DIR)
	mkdir -p $(CI_TIME_DIR)
	git clone --quiet --no-checkout . $(CI_TIME_DIR)/landed
	git -C $(CI_TIME_DIR)/landed checkout --quiet --detach $$(git rev-parse --verify $(LANDED)^{commit})
	git clone --quiet --no-checkout . $(CI_TIME_DIR)/new
	git -C $(CI_TIME_DIR)/new checkout --quiet --detach $$(git rev-parse --verify HEAD)
	-$(PYTHON) doc/ci_time.py time $(CI_TIME_DIR)/landed env HOME=$$(mktemp -d) CI=true bash .ci/run
	-$(PYTHON) doc/ci_time.py time $(CI_TIME_DIR)/new env HOME=$$(mktemp -d) CI=true bash .ci/run
	$(PYTHON) doc/ci_time.py page $(CI_TIME_DIR)/landed $(CI_TIME_DIR)/new
