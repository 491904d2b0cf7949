# surfbaseband

PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all build lock test pytest pending clean check-centroid tables sizing standin crossings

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
	@$(PYTHON) -c '$(IMPORT_CHECK)' || { \
		echo "installing the package and its imports with pip"; \
		PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet -e '.[test]' && \
		$(PYTHON) -c '$(IMPORT_CHECK)'; }

build: deps
	$(PYTHON) -m surfbaseband.build --out build
	$(PYTHON) -m surfbaseband.block.build --out build

# copy the locked specification in; the copies are committed
lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: deps build
	$(PYTHON) -m pytest -v
	$(PYTHON) -m surfbaseband.checks.centroid
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/surfbaseband.toml
	@$(MAKE) --no-print-directory pending

pytest:
	$(PYTHON) -m pytest -v

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# rebuild first, so that a changed primitive is judged and not its old GDS
check-centroid: build
	$(PYTHON) -m surfbaseband.checks.centroid

# rerun every ngspice sweep of the gm/ID tables and rewrite the committed CSV files
tables:
	$(PYTHON) -m surfbaseband.sizing.tables

# write doc/sizing.md and doc/budget.md from the committed tables and timing
sizing:
	$(PYTHON) -m surfbaseband.sizing.report
	$(PYTHON) -m surfbaseband.sizing.standin budget

# rerun the stand-in's timing, about four minutes of one core
standin:
	$(PYTHON) -m surfbaseband.sizing.standin time
	$(PYTHON) -m surfbaseband.sizing.standin budget

# amplifier and bias benches at every corner and crossing, outside CI; rewrites doc/amplifier.md
# and doc/bias.md
crossings: build
	$(PYTHON) -m surfbaseband.block.crossings
	$(PYTHON) -m surfbaseband.block.bias_crossings

clean:
	rm -rf build
