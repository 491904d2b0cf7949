# surfbaseband

PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

# Where $(PYTHON) refuses to install packages (an externally managed interpreter, PEP 668), deps
# makes a virtual environment in .venv and installs into it. Every recipe then runs with .venv/bin
# first on PATH, so that the `python3` of signoff's post scripts is the same interpreter. Both are
# decided when the recipe runs, because deps may make the environment in the same make run.
VENV := $(CURDIR)/.venv
WITH_VENV = PATH="$$([ -x $(VENV)/bin/python ] && echo $(VENV)/bin:)$$PATH"
PY = $(WITH_VENV) $$([ -x $(VENV)/bin/python ] && echo $(VENV)/bin/python || echo $(PYTHON))

.PHONY: all build lock test pytest pending clean check-centroid tables sizing standin crossings cm-study precharge-study cost

all: build

# install the package and its imports with pip when one of them is missing
# The check drops src from the path, because the surfbaseband.egg-info that an editable install
# leaves in src would otherwise pass for an installed package.
IMPORT_CHECK = import sys, importlib, importlib.metadata; \
	sys.excepthook = lambda kind, error, trace: print("missing:", error, file=sys.stderr); \
	sys.path[:] = [entry for entry in sys.path if entry != "$(CURDIR)/src"]; \
	[importlib.import_module(name) for name in ("numpy", "scipy.linalg", "klayout.db", "pytest")]; \
	importlib.metadata.version("surfbaseband")

.PHONY: deps
deps:
	@$(PY) -c '$(IMPORT_CHECK)' || { \
		echo "installing the package and its imports with pip"; \
		export PIP_DISABLE_PIP_VERSION_CHECK=1; \
		if [ -x $(VENV)/bin/python ]; then \
			$(VENV)/bin/python -m pip install --quiet -e '.[test]'; \
		elif ! $(PYTHON) -m pip install --quiet -e '.[test]'; then \
			echo "$(PYTHON) refuses the install; making a virtual environment in .venv"; \
			$(PYTHON) -m venv $(VENV) && $(VENV)/bin/python -m pip install --quiet -e '.[test]'; \
		fi && $(PY) -c '$(IMPORT_CHECK)'; }

build: deps
	$(PY) -m surfbaseband.build --out build
	$(PY) -m surfbaseband.block.build --out build

# copy the locked specification in; the copies are committed
lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: deps build
	$(PY) -m pytest -v
	$(PY) -m surfbaseband.checks.centroid
	$(WITH_VENV) $(SIGNOFF) run signoff/primitives.toml
	$(WITH_VENV) $(SIGNOFF) run signoff/surfbaseband.toml
	@$(MAKE) --no-print-directory pending

pytest:
	$(PY) -m pytest -v

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# rebuild first, so that a changed primitive is judged and not its old GDS
check-centroid: build
	$(PY) -m surfbaseband.checks.centroid

# rerun every ngspice sweep of the gm/ID tables and rewrite the committed CSV files
tables:
	$(PY) -m surfbaseband.sizing.tables

# write doc/sizing.md and doc/budget.md from the committed tables and timing
sizing:
	$(PY) -m surfbaseband.sizing.report
	$(PY) -m surfbaseband.sizing.standin budget

# rerun the stand-in's timing, about four minutes of one core
standin:
	$(PY) -m surfbaseband.sizing.standin time
	$(PY) -m surfbaseband.sizing.standin budget

# amplifier and bias benches at every corner and crossing, outside CI; rewrites doc/amplifier.md
# and doc/bias.md
crossings: build
	$(PY) -m surfbaseband.block.crossings
	$(PY) -m surfbaseband.block.bias_crossings

# the attempts at a common-mode feedback that holds under mismatch, outside CI; rewrites
# doc/cm_study.md
cm-study: build
	$(PY) -m surfbaseband.sizing.cm_study

# the start-up precharge attempts, outside CI, on the start-up decks of a signoff run of the
# block with the VCM hold (commit 943f10a); rewrites doc/precharge_study.md
precharge-study:
	$(PY) -m surfbaseband.sizing.precharge_study --decks $(DECKS)

# the LO-running benches on the schematic, outside CI: their measured cost into
# src/surfbaseband/sizing/data/block_cost.json and doc/budget.md
cost: build
	for bench in conv conv_tempco startup startup_tempco; do \
		$(WITH_VENV) $(SIGNOFF) sim signoff/surfbaseband.toml $$bench --schematic || exit 1; done
	$(PY) -m surfbaseband.sizing.block_cost collect
	$(PY) -m surfbaseband.sizing.standin budget

clean:
	rm -rf build
