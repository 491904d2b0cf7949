# surfbaseband

PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all build lock test pytest pending clean check-centroid tables sizing standin

all: build

build:
	$(PYTHON) -m surfbaseband.build --out build

# copy the locked specification in; the copies are committed
lock:
	rsync -rl --exclude pending ../shared/lock/ .

test: build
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

clean:
	rm -rf build
