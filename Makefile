BENCHES = ac loop noise ambient supply servo pulse startup range cmp cmpstep cmpoffset cmpidd model
CONFIG = signoff/agor.toml
PYTHON ?= python3
SIGNOFF ?= signoff
PYTHON_EXE ?= $(PYTHON)

.PHONY: all deps tt test pytest signoff pending plots crossings headroom clean

all: deps layout tt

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
test: deps layout pytest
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

# GDS of the drawn blocks in build/gds, one script each; PYTHON_EXE needs the klayout module
.PHONY: layout picture
layout:
	$(PYTHON_EXE) layout/input.py
	$(PYTHON_EXE) layout/postamp.py

# doc/layout.png, drawn from the GDS that make layout writes
picture: layout
	$(PYTHON_EXE) layout/picture.py doc/layout.png

# corners outside the specification, run by hand and never in CI, each corner in its own folder
# and CROSSINGS_AT_ONCE corners at a time: signoff sim runs a bench's mismatch samples on every
# core, and six corners of the range bench at once (48 runs of about 0.47 GB) outgrow 24 GB.
# A run that crashes fails the target, but only after doc/crossings.rst is written.
CROSSINGS_CONFIG = crossings/agor.toml
CROSSINGS_CORNERS = ss_cold_hv ff_hot_lv ss_hot_hv_rlow ff_cold_lv_rhigh sf_cold_lv fs_cold_lv
CROSSINGS_BENCHES = op ac loop servo startup range
CROSSINGS_RUNS = build/crossings
CROSSINGS_DOC = doc/crossings.rst
CROSSINGS_AT_ONCE = 3

crossings: deps
	rm -rf $(CROSSINGS_RUNS)
	@printf '%s\n' $(CROSSINGS_CORNERS) | xargs -P $(CROSSINGS_AT_ONCE) -I CORNER sh -c '\
	  mkdir -p $(CROSSINGS_RUNS)/CORNER; \
	  for bench in $(CROSSINGS_BENCHES); do \
	    $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner CORNER --out $(CROSSINGS_RUNS)/CORNER/$$bench \
	      > $(CROSSINGS_RUNS)/CORNER/$$bench.log 2>&1; \
	    echo $$? > $(CROSSINGS_RUNS)/CORNER/$$bench.status; \
	    echo "crossings: $$bench at CORNER, status $$(cat $(CROSSINGS_RUNS)/CORNER/$$bench.status)"; \
	  done'
	$(PYTHON) -m agor.crossings --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_RUNS) \
	  --corners "$(CROSSINGS_CORNERS)" --benches "$(CROSSINGS_BENCHES)" --output $(CROSSINGS_DOC)

# margins of the bias-critical devices from probes on the schematic, run by hand
HEADROOM_CORNERS = tt ss_cold ss_hot ff_cold ff_hot $(CROSSINGS_CORNERS)
HEADROOM_RUNS = build/headroom

headroom: deps
	rm -rf $(HEADROOM_RUNS); mkdir -p $(HEADROOM_RUNS)
	@for corner in $(HEADROOM_CORNERS); do \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) headroom --corner $$corner --schematic --samples 0 \
	    --out $(HEADROOM_RUNS)/$$corner > $(HEADROOM_RUNS)/$$corner.log 2>&1; \
	done
	$(PYTHON) -m agor.headroom --runs $(HEADROOM_RUNS) --corners "$(HEADROOM_CORNERS)" --output doc/headroom.rst

clean:
	rm -rf build

# pulse trains through the small-signal model of each corner, run by hand and never in CI;
# the model bench leaves each corner's parameters in its run folder
PULSE_TRAIN_CORNERS = tt ss_cold ss_hot ff_cold ff_hot
MODEL_RUNS = build/model
PULSE_TRAIN_PARAMS = $(foreach corner,$(PULSE_TRAIN_CORNERS),$(MODEL_RUNS)/$(corner)/spec/model/$(corner)/model.json)

.PHONY: model-runs pulse-train
model-runs: deps layout
	@mkdir -p $(MODEL_RUNS); status=0; pids=""; \
	for corner in $(PULSE_TRAIN_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/$$corner > $(MODEL_RUNS)/$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(MODEL_RUNS)/*.log; exit $$status

pulse-train: model-runs
	$(PYTHON) -m agor.pulsetrain $(foreach params,$(PULSE_TRAIN_PARAMS),--params $(params)) --output doc/pulse_train.rst

# the model's curves and the datasheet, from the recorded runs
.PHONY: model-plots datasheet
model-plots:
	$(PYTHON) -m agor.model_plots --runs $(MODEL_RUNS) --output doc

# needs a whole signoff run of $(CONFIG), make model-runs and make datasheet-runs
datasheet:
	$(PYTHON) -m agor.datasheet --run build/signoff/agor --models $(MODEL_RUNS) --output doc/datasheet.md

# datasheet figures and curves at the specification's corners, run by hand and never in CI, each
# corner in its own folder and all corners at once. A run that fails fails the target, but only after the table is written.
DATASHEET_CONFIG = datasheet/agor.toml
DATASHEET_CORNERS = tt ss_cold ss_hot ff_cold ff_hot
DATASHEET_BENCHES = psrr lowcut swing overload noise_lo supply supply_hi ambient_max in_dc thresholds gain_lo delay zout glitch
DATASHEET_CURVES = ac noise pulse range startup
DATASHEET_RUNS = build/datasheet

.PHONY: datasheet-runs datasheet-plots
datasheet-runs: deps
	rm -rf $(DATASHEET_RUNS)
	@for corner in $(DATASHEET_CORNERS); do \
	  ( mkdir -p $(DATASHEET_RUNS)/$$corner; \
	    for bench in $(DATASHEET_BENCHES) $(DATASHEET_CURVES); do \
	      $(SIGNOFF) sim $(DATASHEET_CONFIG) $$bench --corner $$corner --samples 0 --out $(DATASHEET_RUNS)/$$corner/$$bench \
	        > $(DATASHEET_RUNS)/$$corner/$$bench.log 2>&1; \
	      echo $$? > $(DATASHEET_RUNS)/$$corner/$$bench.status; \
	      echo "datasheet: $$bench at $$corner, status $$(cat $(DATASHEET_RUNS)/$$corner/$$bench.status)"; \
	    done ) & \
	done; wait
	$(PYTHON) -m agor.datasheet_runs --runs $(DATASHEET_RUNS) --corners "$(DATASHEET_CORNERS)" \
	  --benches "$(DATASHEET_BENCHES)" --curves "$(DATASHEET_CURVES)" --output doc/datasheet_runs.csv

datasheet-plots:
	$(PYTHON) -m agor.datasheet_plots --runs $(DATASHEET_RUNS) --output doc
