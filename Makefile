# caulkrail

# a recipe's pipe fails when any command in it fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

BAND ?= high
CORNER ?= tt
TEMP ?=
BANDS := high low
CORNERS := tt ss_hot ss_cold ff_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# drawn blocks: each script in layout/ named after its cell writes build/layout/CELL.gds
BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/caulkrail_*.py))
GDS := $(BLOCKS:%=build/layout/%.gds)

# the project's Python packages live in build/venv, which the targets make
VENV := build/venv
READY := $(VENV)/.ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python

.PHONY: setup tables bench test trim-codes dtrim-codes rtrim-codes model curves datasheet gds layout layout-plots clean

setup: $(READY)

$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# run the table corners one at a time, since each run keeps two simulations going
tables: TABLE_CORNERS := tt,ss_cold,ff_cold
tables: $(READY)
	signoff sim signoff/caulkrail.toml tables --corner $(TABLE_CORNERS) --schematic -j 1 --out build/tables/work
	$(PYTHON) tables/make_tables.py --collect build/tables/work --corners $(TABLE_CORNERS)

bench:
	@case " $(BANDS) " in *" $(BAND) "*) ;; *) echo "make bench: unknown BAND '$(BAND)'; valid bands: $(BANDS)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make bench: unknown CORNER '$(CORNER)'; valid corners: $(CORNERS)" >&2; exit 2;; esac
	@$(MAKE) -s --no-print-directory $(READY) $(GDS)
	$(PYTHON) benches/bench.py --band $(BAND) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

trim-codes: $(READY)
	$(PYTHON) benches/vsw.py --table

dtrim-codes: $(READY)
	$(PYTHON) benches/chain.py --table

rtrim-codes: $(READY)
	$(PYTHON) benches/restore.py --table

# loop model: calibration on the first circuit, the candidate loops, then the
# studies too long for CI (load patterns, sweeps, largest load, false-trigger
# estimate); the agreement rows are the command bench model of signoff/caulkrail.toml
model: $(READY)
	mkdir -p build/model
	$(PYTHON) model/calibration.py --jobs 2 | tee build/model/calibration.txt
	$(PYTHON) model/candidates.py --jobs 2 | tee build/model/candidates.txt
	$(PYTHON) model/studies.py --jobs 2 | tee build/model/studies.txt

# the datasheet's curves at tt (V_SW against code, charge against droop) into build/curves
curves: $(READY)
	$(PYTHON) benches/curves.py

# doc/datasheet.md from the sign-off run's tables, the curves and the model's studies;
# each input is made first when it is missing. The datasheet prints the run's verdict,
# so a sign-off run that ends FAIL still gives its tables; one that leaves none stops here
datasheet: $(READY)
	@test -f build/signoff/caulkrail/spec/table.md || { signoff run signoff/caulkrail.toml; test -f build/signoff/caulkrail/spec/table.md; }
	@test -f build/curves/vsw_codes.csv -a -f build/curves/charge_droop.csv || $(MAKE) --no-print-directory curves
	@test -f build/model/studies.csv || $(MAKE) --no-print-directory model
	$(PYTHON) doc/datasheet.py

# block benches at the crossing corners, outside CI, into doc/crossings.rst
.PHONY: crossings
crossings:
	python3 benches/crossings.py

gds: $(GDS)

build/layout/%.gds: layout/%.py layout/sky130.py $(READY)
	$(PYTHON) $<

layout: gds
	@status=0; for block in $(BLOCKS); do \
	  echo "signoff run signoff/$$block.toml"; \
	  signoff run signoff/$$block.toml || status=1; \
	done; \
	exit $$status

layout-plots: gds
	@for block in $(BLOCKS); do \
	  klayout -zz -rd gds=build/layout/$$block.gds -rd png=doc/layout_$$block.png -r layout/plot_layout.py || exit 1; \
	done

# at most six runs at once: each en_latch run holds about 8.3 GB while its 65
# copies are set up, and eight runs at once with two other simulations beside
# them ran the machine's 24 GB out of memory
SIGNOFF_JOBS ?= 6

test: $(READY) gds
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# control logic: the Icarus bench and reset test, and the OpenROAD flow into build/flow
.PHONY: logic flow

logic:
	python3 benches/logic.py

flow:
	python3 flow/flow.py
