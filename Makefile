# pocket-tick

CONFIG := signoff/pocket_tick.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := typical slow fast
CORNER ?= typical
PYTHON ?= python3
PYTHON_EXE ?= python3
STAMP := build/.python-packages

.PHONY: typical corners mc trim check test tables layout model-check datasheet clean

# Python packages for the measurement scripts and tests
$(STAMP): requirements.txt
	@echo "make: installing Python packages from requirements.txt"
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

typical: $(STAMP) layout
	signoff sim $(CONFIG) run --corner typical --out build/typical

corners: $(STAMP) layout
	signoff sim $(CONFIG) run wake pd ladder --corner typical,slow,fast --out build/corners

mc: $(STAMP) layout
	signoff sim $(CONFIG) duty --corner typical --samples 30 --out build/mc

trim: $(STAMP) layout
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) trim --corner $(CORNER) --out build/trim-$(CORNER)

# Block benches at the crossings, outside CI
.PHONY: crossings mc-trim jitter-check
crossings: $(STAMP) layout
	$(PYTHON) scripts/crossings.py --out build/crossings

# Trim search on 16 fixed-seed mismatch samples at typical and 8 at slow, outside CI
mc-trim: $(STAMP) layout
	signoff sim mismatch/pocket_tick.toml trim_mc -j 1 --out build/mc-trim; \
	  status=$$?; $(PYTHON) scripts/mc_trim.py --table build/mc-trim && exit $$status

# Seeded transient-noise run against the jitter bench's estimate, outside CI
jitter-check: $(STAMP) layout
	signoff sim jitter/pocket_tick.toml jitter_check --corner typical --out build/jitter-check

test: $(STAMP) layout
	$(PYTHON) -m pytest -q tests

# Trim logic bench around the model, in Icarus
.PHONY: logic flow
logic:
	$(PYTHON) scripts/logic_bench.py --out build/logic

# Trim logic through the stock OpenROAD flow, then its route and slack figures
flow:
	$(PYTHON) scripts/flow_bench.py --out build/flow-bench

# Own measurement of LU.b and the wide-line spacing rules
.PHONY: rules
rules: layout $(STAMP)
	$(PYTHON) rules/own_rules.py build/layout/core.gds --top core

check: test layout
	@$(MAKE) --no-print-directory rules
	@mkdir -p build/check
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "make: signoff run $$config (log in build/check/$$name.log)"; \
	  ( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "make: ---- signoff run $$config"; cat build/check/$$name.log; \
	  status=$$(cat build/check/$$name.status 2>/dev/null || echo missing); \
	  [ "$$status" = 0 ] || { echo "make: signoff run $$config ended with status $$status" >&2; failed=1; }; \
	done; exit $$failed

tables:
	$(PYTHON) sizing/gmid.py

# core layout and its picture; PYTHON_EXE needs the klayout module and gdstk
layout:
	@$(PYTHON_EXE) -c "import gdstk" 2>/dev/null || \
	  $(PYTHON_EXE) -m pip install --quiet --no-cache-dir --disable-pip-version-check gdstk
	$(PYTHON_EXE) layout/core.py

# Model fit and check at every corner; copies the fitted parameter files to model/params
model-check: $(STAMP) layout
	signoff sim $(CONFIG) model --corner typical,slow,fast -j 1 --out build/model-check; \
	  status=$$?; $(PYTHON) scripts/model_bench.py --install build/model-check/spec/model && exit $$status

# Datasheet tables and plots from a signoff run's outputs
RUN ?= build/signoff/pocket_tick
RUN_LABEL ?=
datasheet: $(STAMP)
	$(PYTHON) scripts/datasheet.py --run $(RUN) $(if $(RUN_LABEL),--label "$(RUN_LABEL)")

clean:
	rm -rf build
