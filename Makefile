# haber-lume: set-up, tests, sign-off and the main run

PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIGS := $(filter-out signoff/%.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))

.PHONY: setup test signoff pending chain stimulus clean

setup: $(BIN)/pytest

$(BIN)/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# README test command: unit tests, every signoff configuration, then the open items
test: setup
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  PATH=$(CURDIR)/$(BIN):$$PATH signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# README main job: the whole chain at tt, bits, power and eye
chain: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/haber_lume.toml ber --corner tt

stimulus:
	$(PYTHON) -m haber_lume.stimulus

clean:
	rm -rf build
