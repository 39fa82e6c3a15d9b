# ---------------------------------------------------------------------------------------------
# Makefile    adder cells at new operating points into Liberty
# ---------------------------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

# == Cells and corners ========================================================================

# Cells are listed largest first, so that make -j starts the longest runs first.
LIB_CELLS   := o2bb2ai_1 fa_4 fa_1 xor3_1 maj3_2 ha_2
LIB_CORNERS := tt_025C_1v80 tt_025C_1v20 tt_025C_1v00 ss_n40C_1v14 ss_125C_1v14 \
               ff_n40C_1v26 ff_125C_1v26

# == Settings =================================================================================

CORNER  ?= tt_025C_1v20
CELLS   ?= $(LIB_CELLS)
JOBS    ?= 0
BUILD   ?= build
VENV    ?= .venv
# extracted: the Magic extraction of the kit's layout (capacitance only); plain: the kit's SPICE
NETLIST ?= extracted

# Whole JOBS only
ifeq ($(shell [[ '$(JOBS)' =~ ^[0-9]+$$ ]] && echo whole),)
$(error JOBS=$(JOBS): give a whole number of ngspice runs at once, \
  or 0 for every core the run may use)
endif

# The library's configuration and its CI sample, by netlist
ifeq ($(NETLIST),plain)
LIB_CONFIG := hd_adders
LIB_CI     := ci_sample ci_sample_o2bb2ai_1
else ifeq ($(NETLIST),extracted)
LIB_CONFIG := hd_adders_ext
LIB_CI     := ci_sample_ext
else
$(error NETLIST=$(NETLIST): give plain or extracted)
endif

PY       := $(abspath $(VENV))/bin/python
# PYTHONPATH puts this folder's own source ahead of the editable install. Signoff's faults
# patch a copy of the project and run make there, and the copy's source must be the one run.
ORSAC    := PYTHONPATH=$(CURDIR) $(PY) -m orsac.cli
CELLARGS  = $(foreach c,$(1),--cell $(c))

.PHONY: venv lib library library-ext library-steps library-char library-ranked library-ci \
  report-lib report-lib-ext check-lib gate-merge ci-samples signoff test \
  unit fault-deck report cost clean help deep-tour deep-replay report-deep

# == Environment ==============================================================================

venv: $(VENV)/.done
# The environment sees the system Python's packages, so that pip fetches from PyPI only those
# the system lacks (half the install's time where numpy and pandas are there already).
$(VENV)/.done: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -e '.[test]'
	touch $@

# == One corner ===============================================================================

# Characterise, gate, merge. orsac char extracts a cell's netlist where it is missing or its
# inputs changed, once the corner and cells are checked.
lib: venv
	$(ORSAC) char --corner $(CORNER) $(call CELLARGS,$(CELLS)) --jobs $(JOBS) --build $(BUILD) \
	  --netlist $(NETLIST)
	$(MAKE) --no-print-directory gate-merge CORNER=$(CORNER) CELLS="$(CELLS)"

# A miss fails
gate-merge: venv
	$(ORSAC) gate --corner $(CORNER) $(call CELLARGS,$(CELLS)) --jobs $(JOBS) --build $(BUILD) \
	  --netlist $(NETLIST)
	$(ORSAC) merge --corner $(CORNER) $(call CELLARGS,$(CELLS)) --build $(BUILD) \
	  --netlist $(NETLIST)

# == Unit tests ===============================================================================

NPROC     := $(shell nproc)
# File of the 15 slowest tests
DURATIONS ?= $(BUILD)/unit-durations.txt

unit: venv
	mkdir -p $(dir $(DURATIONS))
	PYTHONPATH=$(CURDIR) $(VENV)/bin/pytest -q -n $(NPROC) --dist loadgroup --durations=15 \
	  tests | tee $(DURATIONS).log
	sed -n '/slowest 15 durations/,$$p' $(DURATIONS).log > $(DURATIONS)

# == CI samples ===============================================================================

CI_CONFIGS     := ci_sample ci_sample_o2bb2ai_1
CI_EXT_CONFIGS := ci_sample_ext
CI_ALL_ARGS    := $(foreach c,$(CI_CONFIGS) $(CI_EXT_CONFIGS),--config signoff/$(c).toml)
CI_BUILD        = $(BUILD)/ci

# Every CI configuration afresh, plain and extracted, as one pool of cores: one char, one gate
# and one merge over all of them, so that one netlist's tail runs beside the other's decks.
# The cache key covers the netlist's contents, so both netlists share one cache. orsac char
# extracts the extracted sample's netlist afresh, with the configuration that names it.
ci-samples: venv
	rm -rf $(CI_BUILD)/cache $(CI_BUILD)/extracted \
	  $(foreach s,lib lib_o2bb2ai_1 char gate run,$(CI_BUILD)/$(s)) \
	  $(foreach s,lib char gate run cache,$(CI_BUILD)/$(s)_ext)
	$(ORSAC) char $(CI_ALL_ARGS) --jobs $(JOBS) --build $(CI_BUILD)
	$(ORSAC) gate $(CI_ALL_ARGS) --jobs $(JOBS) --build $(CI_BUILD)
	$(ORSAC) merge $(CI_ALL_ARGS) --build $(CI_BUILD)

# == Library ==================================================================================

# One cell-corner a unit
LIB_UNITS   := $(foreach k,$(LIB_CELLS),$(foreach c,$(LIB_CORNERS),char-$(c)-$(k)))
LIB_RANKED  := $(foreach k,$(LIB_CELLS),$(foreach c,$(LIB_CORNERS),ranked-$(c)-$(k)))
LIB_GATES   := $(foreach k,$(LIB_CELLS),$(foreach c,$(LIB_CORNERS),gate-$(c)-$(k)))
LIB_AT_ONCE := $(shell j=$(JOBS); [ "$$j" -gt 0 ] && echo $$j || nproc)

# From the plain netlists, and from the extracted ones
library:
	$(MAKE) --no-print-directory library-steps NETLIST=plain
library-ext:
	$(MAKE) --no-print-directory library-steps NETLIST=extracted

library-steps: library-char deep-tour check-lib library-ranked library-ci

char-%:
	$(ORSAC) char --corner $(word 1,$(subst -, ,$*)) --cell $(word 2,$(subst -, ,$*)) \
	  --jobs 1 --build $(BUILD) --netlist $(NETLIST)

library-char: venv
	$(MAKE) -j$(LIB_AT_ONCE) --no-print-directory $(LIB_UNITS)

# Report decks
library-ranked: venv
	$(MAKE) -j$(LIB_AT_ONCE) --no-print-directory $(LIB_RANKED)

ranked-%:
	$(ORSAC) ranked --corner $(word 1,$(subst -, ,$*)) --cell $(word 2,$(subst -, ,$*)) \
	  --jobs 1 --build $(BUILD) --netlist $(NETLIST)

# CI libraries from the library's runs
library-ci: venv
	$(ORSAC) merge $(foreach c,$(LIB_CI),--config signoff/$(c).toml) --build $(BUILD)

# gate-% accepts exit status 1, a miss, and leaves its judgement to checklib. Any other
# failure, such as exit status 2 for an error, stops the run.
gate-%:
	$(ORSAC) gate --corner $(word 1,$(subst -, ,$*)) --cell $(word 2,$(subst -, ,$*)) \
	  --jobs 1 --build $(BUILD) --netlist $(NETLIST) || [ $$? -eq 1 ]

# Checklib leaves a missed cell out of its corner's library, and fails unless
# signoff/pending names the cell with its measured error.
check-lib: venv
	$(MAKE) -j$(LIB_AT_ONCE) --no-print-directory $(LIB_GATES)
	$(ORSAC) checklib $(foreach c,$(LIB_CORNERS),--corner $(c)) $(call CELLARGS,$(LIB_CELLS)) \
	  --build $(BUILD) --pending signoff/pending --config signoff/$(LIB_CONFIG).toml \
	  --netlist $(NETLIST)

# == Deep tour ================================================================================

# The states further back than the history, at the coldest corner. A cell whose deep tour
# misses is left out of that corner's library by the merge.
DEEP_CORNER ?= ss_n40C_1v14
DEEP_CELLS  ?= $(LIB_CELLS)
DEEP_UNITS   = $(foreach k,$(DEEP_CELLS),deep-$(DEEP_CORNER)-$(k))
DEEP_REPLAY  = $(BUILD)/deep_replay/$(DEEP_CORNER)-$(NETLIST).json

deep-tour: venv
	$(MAKE) -j$(LIB_AT_ONCE) --no-print-directory $(DEEP_UNITS)

# deep-% accepts exit status 1, a miss, and leaves its judgement to checklib
deep-%:
	$(ORSAC) deep --corner $(word 1,$(subst -, ,$*)) --cell $(word 2,$(subst -, ,$*)) \
	  --jobs 1 --build $(BUILD) --netlist $(NETLIST) || [ $$? -eq 1 ]

# A second simulation of the largest figures, apart from Orsac's decks
deep-replay: venv
	PYTHONPATH=$(CURDIR) $(PY) scripts/deep_replay.py --build $(BUILD) --corner $(DEEP_CORNER) \
	  $(call CELLARGS,$(DEEP_CELLS)) --netlist $(NETLIST) --out $(DEEP_REPLAY)

report-deep: venv
	$(ORSAC) deepreport --corner $(DEEP_CORNER) $(call CELLARGS,$(DEEP_CELLS)) --build $(BUILD) \
	  --netlist $(NETLIST) --replay $(DEEP_REPLAY) --command '`make deep-tour`' \
	  --out reports/deep_tour.md

# == Reports ==================================================================================

# Commit of BUILD's runs, if not HEAD
BUILT_AT ?=

report-lib: venv
	$(ORSAC) report --config signoff/hd_adders.toml --build $(BUILD) --out reports/hd_adders.md \
	  --png-dir reports/hd_adders $(if $(BUILT_AT),--built-at "$(BUILT_AT)")

report-lib-ext: venv
	$(ORSAC) report --config signoff/hd_adders_ext.toml --build $(BUILD) \
	  --out reports/hd_adders_ext.md --png-dir reports/hd_adders_ext \
	  --against signoff/hd_adders.toml $(if $(BUILT_AT),--built-at "$(BUILT_AT)")

# Every CI configuration, and the deck layout cost where make cost has written it
report: venv
	$(ORSAC) report $(CI_ALL_ARGS) --build $(CI_BUILD) --out reports/ci_sample.md \
	  --stages $(CI_BUILD)/stages.tsv --durations $(CI_BUILD)/unit-durations.txt \
	  $(if $(wildcard $(BUILD)/cost/cost.md),--cost $(BUILD)/cost/cost.md)

# == Sign-off =================================================================================

# All of signoff/active by default
CONFIGS ?= $(shell grep -v -E '^\s*(\#|$$)' signoff/active)

signoff: venv
	mkdir -p $(BUILD)
	for cfg in $(CONFIGS); do \
	  grep -q -x "$$cfg" signoff/active || { echo "signoff/active does not list $$cfg" >&2; exit 2; }; \
	  signoff run signoff/$$cfg.toml | tee $(BUILD)/signoff-$$cfg.txt; \
	  tail -n 1 $(BUILD)/signoff-$$cfg.txt | grep -q -E '^SIGNOFF (PASS|OPEN)' ; \
	done

# Small fixed fault deck
fault-deck: venv
	$(ORSAC) faultcheck --build $(BUILD)/faultdeck

# == Deck layout cost =========================================================================

# CI cells, each from an empty cache
OLD         ?= c8ef75c
COST_CORNER := tt_025C_1v20
COST_CELLS  := fa_1 o2bb2ai_1
COST_RUNS   := old copies alter
COST_DIR     = $(abspath $(BUILD))/cost
# The commit as every written file names it, marked where the work tree differs
COST_COMMIT  = $$(PYTHONPATH=$(CURDIR) $(PY) -c \
  'from orsac.provenance import commit_text; print(commit_text())')

cost: venv
	rm -rf $(COST_DIR) && mkdir -p $(COST_DIR)/src
	git archive $(OLD) | tar -x -C $(COST_DIR)/src
	$(MAKE) -j3 --no-print-directory $(addprefix cost-,$(COST_RUNS))
	$(ORSAC) cost --corner $(COST_CORNER) $(call CELLARGS,$(COST_CELLS)) \
	  --run "$(OLD) as it was, its own tolerances and models=$(COST_DIR)/old" \
	  --run "copies layout=$(COST_DIR)/copies" --run "alter layout=$(COST_DIR)/alter" \
	  --command "make cost" \
	  --commit "$(COST_COMMIT)" --out $(COST_DIR)/cost.md

# Commit OLD as it was
cost-old:
	cd $(COST_DIR)/src && PYTHONPATH=. $(PY) -m orsac.cli char --corner $(COST_CORNER) \
	  $(call CELLARGS,$(COST_CELLS)) --jobs 2 --build $(COST_DIR)/old --cache $(COST_DIR)/old/cache

# Layouts of this commit
cost-copies cost-alter: cost-%:
	$(ORSAC) char --corner $(COST_CORNER) $(call CELLARGS,$(COST_CELLS)) --layout $* --jobs 2 \
	  --netlist plain --build $(COST_DIR)/$* --cache $(COST_DIR)/$*/cache

# == CI and upkeep ============================================================================

# make test refuses another BUILD. The sign-off configurations read build/lib and build/ci/lib.
test:
	@[ "$(BUILD)" = build ] || { echo "make test builds in ./build, not $(BUILD)" >&2; exit 2; }
	BUILD=build CI_CONFIGS="$(CI_CONFIGS)" CI_EXT_CONFIGS="$(CI_EXT_CONFIGS)" bash tests/ci.sh

clean:
	rm -rf $(BUILD)

help:
	@echo 'make lib             the cells at CORNER, characterised, gated and merged'
	@echo 'make library         every cell at every corner from the plain netlists'
	@echo 'make library-ext     every cell at every corner from the extracted netlists'
	@echo 'make library-char    the characterisation of every cell at every corner, by NETLIST'
	@echo 'make check-lib       the gate over the library, misses against signoff/pending'
	@echo 'make library-ranked  the ranked report decks of every cell-corner, by NETLIST'
	@echo 'make library-ci      the CI libraries merged from the library runs, by NETLIST'
	@echo 'make report-lib      reports/hd_adders.md, after make library and make signoff'
	@echo 'make report-lib-ext  reports/hd_adders_ext.md, after make library-ext and make signoff'
	@echo 'make ci-samples      every CI configuration afresh in build/ci, as one pool of cores'
	@echo 'make report          reports/ci_sample.md from the CI run in BUILD/ci'
	@echo 'make cost            the deck layouts side by side in CPU against commit OLD'
	@echo 'make fault-deck      the small fixed fault deck'
	@echo 'make unit            the unit tests on every core'
	@echo 'make deep-tour       the deep tour of every cell at DEEP_CORNER, read by the merge'
	@echo 'make deep-replay     a second simulation of the largest deep-tour figures'
	@echo 'make report-deep     reports/deep_tour.md, after make deep-tour and make deep-replay'
	@echo 'make test            unit tests, the CI samples afresh and their sign-off, as in CI'
	@echo 'make signoff         every configuration in signoff/active, or CONFIGS'
	@echo 'make venv            the virtual environment in VENV'
	@echo 'make clean           removes BUILD'
	@echo 'make help            this list'
	@echo 'Variables CORNER, CELLS, JOBS (0 for every core), NETLIST (extracted or plain),'
	@echo 'BUILD, CONFIGS, BUILT_AT (report-lib), OLD (cost), DEEP_CORNER and DEEP_CELLS'
