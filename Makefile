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

.PHONY: setup tables bench test trim-codes dtrim-codes rtrim-codes model gds layout layout-plots clean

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
	@$(MAKE) -s --no-print-directory $(READY)
	$(PYTHON) benches/bench.py --band $(BAND) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

trim-codes: $(READY)
	$(PYTHON) benches/vsw.py --table

dtrim-codes: $(READY)
	$(PYTHON) benches/chain.py --table

rtrim-codes: $(READY)
	$(PYTHON) benches/restore.py --table

# loop model: calibration on the first circuit, then the candidate loops
model: $(READY)
	mkdir -p build/model
	$(PYTHON) model/calibration.py --jobs 2 | tee build/model/calibration.txt
	$(PYTHON) model/candidates.py --jobs 2 | tee build/model/candidates.txt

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

test: $(READY) gds
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
