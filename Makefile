BENCHES = ac loop noise ambient supply servo pulse startup
CONFIG = signoff/agor.toml
PYTHON ?= python3
SIGNOFF ?= signoff
PYTHON_EXE ?= python3

.PHONY: all deps tt test pytest signoff pending plots clean

all: deps tt

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

tt:
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	$(PYTHON) -m agor.table $(addprefix build/signoff/agor.sim.,$(BENCHES))

# every configuration in signoff/ is run whole; a FAIL or ERROR in any fails the target
test: deps pytest
	@status=0; configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	[ -n "$$configs" ] || { echo "no configuration in signoff/"; exit 1; }; \
	for config in $$configs; do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

plots:
	$(PYTHON) -m agor.plots

# GDS of the drawn blocks in build/gds; PYTHON_EXE needs the klayout module
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/core.py

clean:
	rm -rf build
