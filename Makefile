# Orsac: characterise sky130_fd_sc_hd adder cells at new operating points into Liberty.
#   make lib               the six cells at the default corner -> build/lib/
#   make lib CORNER=name   one corner of corners.toml
#   make library           the six cells at all seven corners, gated and merged a corner each
#   make check-lib         the unseen-points gate over every cell and corner of the library
#   make report-lib        reports/hd_adders.md, after make library and make signoff
#   make lib JOBS=n        n ngspice runs at once (default: every core the run may use)
#   make lib BUILD=dir     run folders, tables, Liberty and the cache under dir
#   make test              what CI runs: unit tests, the CI sample afresh, its sign-off
#   make signoff           every configuration in signoff/active
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CORNER ?= tt_025C_1v20
LIB_CELLS := fa_1 fa_4 ha_2 maj3_2 xor3_1 o2bb2ai_1
LIB_CORNERS := tt_025C_1v80 tt_025C_1v20 tt_025C_1v00 ss_n40C_1v14 ss_125C_1v14 \
  ff_n40C_1v26 ff_125C_1v26
CELLS ?= $(LIB_CELLS)
JOBS ?= 0
BUILD ?= build

VENV ?= .venv
PY := $(abspath $(VENV))/bin/python
# The project's own source comes first, also in a copy of the project (signoff's faults).
ORSAC := PYTHONPATH=$(CURDIR) $(PY) -m orsac.cli
CELLARGS = $(foreach c,$(1),--cell $(c))

.PHONY: venv lib library library-char library-ranked library-ci report-lib check-lib gate-merge ci-sample signoff test unit fault-deck report cost clean

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -e '.[test]'
	touch $@

# one corner: characterise, run the unseen-points gate (a miss fails), merge the passing cells
lib: venv
	$(ORSAC) char --corner $(CORNER) $(call CELLARGS,$(CELLS)) --jobs $(JOBS) --build $(BUILD)
	$(MAKE) --no-print-directory gate-merge CORNER=$(CORNER) CELLS="$(CELLS)"

# the unseen-points gate (a miss fails) and the merge of the passing cells, for one corner
gate-merge: venv
	$(ORSAC) gate --corner $(CORNER) $(call CELLARGS,$(CELLS)) --jobs $(JOBS) --build $(BUILD)
	$(ORSAC) merge --corner $(CORNER) $(call CELLARGS,$(CELLS)) --build $(BUILD)

# the unit tests, on every core the run may use; DURATIONS names a file for the 15 slowest
NPROC := $(shell nproc)
DURATIONS ?= $(BUILD)/unit-durations.txt
unit: venv
	mkdir -p $(dir $(DURATIONS))
	PYTHONPATH=$(CURDIR) $(VENV)/bin/pytest -q -n $(NPROC) --dist loadgroup --durations=15 \
	  tests | tee $(DURATIONS).log
	sed -n '/slowest 15 durations/,$$p' $(DURATIONS).log > $(DURATIONS)

# the CI sample in BUILD/ci, afresh from an empty cache: the cells and corners of each CI
# configuration, every deck of every cell-corner in one pool of JOBS cores, then the gate and
# the merge into the libraries the configurations name
CI_CONFIGS := ci_sample ci_sample_o2bb2ai_1
CI_CONFIG_ARGS := $(foreach c,$(CI_CONFIGS),--config signoff/$(c).toml)
CI_BUILD = $(BUILD)/ci

ci-sample: venv
	rm -rf $(CI_BUILD)/cache $(CI_BUILD)/lib $(CI_BUILD)/lib_o2bb2ai_1 $(CI_BUILD)/char \
	  $(CI_BUILD)/gate $(CI_BUILD)/run
	$(ORSAC) char $(CI_CONFIG_ARGS) --jobs $(JOBS) --build $(CI_BUILD)
	$(ORSAC) gate $(CI_CONFIG_ARGS) --jobs $(JOBS) --build $(CI_BUILD)
	$(ORSAC) merge $(CI_CONFIG_ARGS) --build $(CI_BUILD)

char-%:
	$(ORSAC) char --corner $(word 1,$(subst -, ,$*)) --cell $(word 2,$(subst -, ,$*)) \
	  --jobs 1 --build $(BUILD)

# the whole library: 42 cell-corners, each one unit of one ngspice run at a time, the largest
# cells first, as many units at once as JOBS (default: every core the run may use); then each
# corner's gate and merge. A cell that misses the gate is left out of its corner's library and
# must stand on signoff/pending by name with its measured error, or check-lib fails.
LIB_CELLS_LARGEST_FIRST := o2bb2ai_1 fa_4 fa_1 xor3_1 maj3_2 ha_2
LIB_UNITS := $(foreach k,$(LIB_CELLS_LARGEST_FIRST),$(foreach c,$(LIB_CORNERS),char-$(c)-$(k)))
LIB_AT_ONCE := $(shell j=$(JOBS); [ "$$j" -gt 0 ] && echo $$j || nproc)

library: library-char check-lib library-ranked library-ci

# the CI configurations' libraries, where they name them, from the library's own runs
library-ci: venv
	$(ORSAC) merge $(CI_CONFIG_ARGS) --build $(BUILD)

library-char: venv
	$(MAKE) -j$(LIB_AT_ONCE) --no-print-directory $(LIB_UNITS)

# the report decks: one process a cell-corner, as many at once as library-char runs
LIB_RANKED := $(foreach k,$(LIB_CELLS_LARGEST_FIRST),$(foreach c,$(LIB_CORNERS),ranked-$(c)-$(k)))

library-ranked: venv
	$(MAKE) -j$(LIB_AT_ONCE) --no-print-directory $(LIB_RANKED)

ranked-%:
	$(ORSAC) ranked --corner $(word 1,$(subst -, ,$*)) --cell $(word 2,$(subst -, ,$*)) \
	  --jobs 1 --build $(BUILD)

# reports/hd_adders.md and its error histograms, from a finished make library and make signoff;
# BUILT_AT names the commit whose runs BUILD holds, where it is not HEAD
BUILT_AT ?=
report-lib: venv
	$(ORSAC) report --config signoff/hd_adders.toml --build $(BUILD) --out reports/hd_adders.md \
	  --png-dir reports/hd_adders $(if $(BUILT_AT),--built-at "$(BUILT_AT)")

# each cell-corner's gate as a unit (exit 1, a miss, is judged by checklib; 2 is an error),
# then checklib, which reads their verdicts, merges and judges the misses
LIB_GATES := $(foreach k,$(LIB_CELLS_LARGEST_FIRST),$(foreach c,$(LIB_CORNERS),gate-$(c)-$(k)))

gate-%:
	$(ORSAC) gate --corner $(word 1,$(subst -, ,$*)) --cell $(word 2,$(subst -, ,$*)) \
	  --jobs 1 --build $(BUILD) || [ $$? -eq 1 ]

check-lib: venv
	$(MAKE) -j$(LIB_AT_ONCE) --no-print-directory $(LIB_GATES)
	$(ORSAC) checklib $(foreach c,$(LIB_CORNERS),--corner $(c)) $(call CELLARGS,$(LIB_CELLS)) \
	  --build $(BUILD) --pending signoff/pending --config hd_adders

# CONFIGS: the configurations to sign off (default: every one in signoff/active)
CONFIGS ?= $(shell grep -v -E '^\s*(\#|$$)' signoff/active)

signoff: venv
	mkdir -p $(BUILD)
	for cfg in $(CONFIGS); do \
	  grep -q -x "$$cfg" signoff/active || { echo "signoff/active does not list $$cfg" >&2; exit 2; }; \
	  signoff run signoff/$$cfg.toml | tee $(BUILD)/signoff-$$cfg.txt; \
	  tail -n 1 $(BUILD)/signoff-$$cfg.txt | grep -q -E '^SIGNOFF (PASS|OPEN)' ; \
	done

# the small fixed fault deck (signoff's [[fault]] command)
fault-deck: venv
	$(ORSAC) faultcheck --build $(BUILD)/faultdeck

report: venv
	$(ORSAC) report $(CI_CONFIG_ARGS) --build $(CI_BUILD) --out reports/ci_sample.md \
	  --stages $(CI_BUILD)/stages.tsv --durations $(CI_BUILD)/unit-durations.txt \
	  --cost $(BUILD)/cost/cost.md

# deck layout cost: the CI cells at one corner, side by side in one run, each from an empty
# cache. The alter and copies layouts of this commit, and commit OLD as it was.
OLD ?= c8ef75c
COST_CORNER := tt_025C_1v20
COST_CELLS := fa_1 o2bb2ai_1
COST_RUNS := old copies alter
COST_DIR = $(abspath $(BUILD))/cost
COST_COMMIT := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- orsac decks || echo ' with uncommitted changes')

cost: venv
	rm -rf $(COST_DIR) && mkdir -p $(COST_DIR)/src
	git archive $(OLD) | tar -x -C $(COST_DIR)/src
	$(MAKE) -j3 --no-print-directory $(addprefix cost-,$(COST_RUNS))
	$(ORSAC) cost --corner $(COST_CORNER) $(call CELLARGS,$(COST_CELLS)) \
	  --run "$(OLD) as it was, its own tolerances and models=$(COST_DIR)/old" \
	  --run "copies layout=$(COST_DIR)/copies" --run "alter layout=$(COST_DIR)/alter" \
	  --command "make cost" \
	  --commit "$(COST_COMMIT)" --out $(COST_DIR)/cost.md

cost-old:
	cd $(COST_DIR)/src && PYTHONPATH=. $(PY) -m orsac.cli char --corner $(COST_CORNER) \
	  $(call CELLARGS,$(COST_CELLS)) --jobs 2 --build $(COST_DIR)/old --cache $(COST_DIR)/old/cache

cost-copies cost-alter: cost-%:
	$(ORSAC) char --corner $(COST_CORNER) $(call CELLARGS,$(COST_CELLS)) --layout $* --jobs 2 \
	  --build $(COST_DIR)/$* --cache $(COST_DIR)/$*/cache

# the sign-off configurations read build/lib and build/ci/lib, so the tests build there
test:
	@[ "$(BUILD)" = build ] || { echo "make test builds in ./build, not $(BUILD)" >&2; exit 2; }
	BUILD=build CI_CONFIGS="$(CI_CONFIGS)" bash tests/ci.sh

clean:
	rm -rf $(BUILD)
