# dhow-column build and test targets

CORNER ?= typical
VDD ?= 3.3
TEMP ?= 27
CONFIG := signoff/dhow_column.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: bench test unit signoff pending budget model layout decim datasheet

# Run the whole channel at one corner
bench:
	@$(PYTHON) -m dhow.bench --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

# Run the tests, then sign-off on every configuration
test: unit signoff

unit:
	@echo "running the unit tests"
	$(PYTHON) -m pytest -v tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "running signoff on $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Parts not built yet
budget model layout decim datasheet:
	@echo "error: 'make $@' is not built yet; it is listed in signoff/pending" >&2
	@exit 1
