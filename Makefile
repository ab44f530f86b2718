# caulkrail

BAND ?= high
CORNER ?= tt
TEMP ?=
BANDS := high low
CORNERS := tt ss_hot ss_cold ff_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the project's Python packages live in build/venv, which the targets make
VENV := build/venv
READY := $(VENV)/.ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python

.PHONY: setup tables bench test trim-codes clean

setup: $(READY)

$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

tables: $(READY)
	$(PYTHON) tables/make_tables.py

bench:
	@case " $(BANDS) " in *" $(BAND) "*) ;; *) echo "make bench: unknown BAND '$(BAND)'; valid bands: $(BANDS)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make bench: unknown CORNER '$(CORNER)'; valid corners: $(CORNERS)" >&2; exit 2;; esac
	@$(MAKE) -s --no-print-directory $(READY)
	$(PYTHON) benches/bench.py --band $(BAND) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

trim-codes: $(READY)
	$(PYTHON) benches/vsw.py --table

test: $(READY)
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
