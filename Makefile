# caulkrail

PYTHON ?= python3
BAND ?= high
CORNER ?= tt
TEMP ?=
BANDS := high low
CORNERS := tt ss_hot ss_cold ff_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tables bench test trim-codes clean

tables:
	$(PYTHON) tables/make_tables.py

bench:
	@case " $(BANDS) " in *" $(BAND) "*) ;; *) echo "make bench: unknown BAND '$(BAND)'; valid bands: $(BANDS)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make bench: unknown CORNER '$(CORNER)'; valid corners: $(CORNERS)" >&2; exit 2;; esac
	$(PYTHON) benches/bench.py --band $(BAND) --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

trim-codes:
	$(PYTHON) benches/vsw.py --table

test:
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
