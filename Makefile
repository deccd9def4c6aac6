# haber-lume: set-up, tests, sign-off and the main run

PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIGS := $(filter-out signoff/%.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup test layout layout-png chain stimulus follower-sweep clean

setup: $(BIN)/pytest

$(BIN)/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# README test command: unit tests, every signoff configuration, then the open items
test: setup layout
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  PATH=$(CURDIR)/$(BIN):$$PATH signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# gm_core drawn from the kit's PCells; the GDS is never committed
layout:
	$(KLAYOUT) -r layout/gm_core.py

# doc/gm_core_layout.png
layout-png: layout
	$(KLAYOUT) -r layout/render_png.py

# README main job: the whole chain at tt, bits, power and eye
chain: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/haber_lume.toml ber --corner tt

stimulus:
	$(PYTHON) -m haber_lume.stimulus

clean:
	rm -rf build

# Rout trade: eq_ac at code 0 with the follower current doubled, on a copy of the tree
follower-sweep: setup
	rm -rf build/variants/follower2x && mkdir -p build/variants/follower2x
	git ls-files | tar -cf - -T - | tar -xf - -C build/variants/follower2x
	cd build/variants/follower2x && patch -s -p1 < tests/cases/follower_double_bias.patch
	for corner in tt ss_cold ff_cold; do \
	  PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/haber_lume.toml eq_ac --corner $$corner --at code=0 | head -1; \
	  cd build/variants/follower2x && PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/haber_lume.toml eq_ac --corner $$corner --at code=0 | head -1; cd $(CURDIR); \
	done
