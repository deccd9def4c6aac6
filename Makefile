# haber-lume: set-up, tests, sign-off and the main run

PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIGS := $(filter-out signoff/%.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
# The kit's PCell library writes and deletes fixed-name modules in the temp folder, so two
# KLayout runs at once (parallel fault builds) break each other. Each run gets its own.
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r $(1); status=$$?; rm -rf $$tmp; exit $$status

.PHONY: setup test model layout layout-png chain stimulus ctrl-tb flow flow-png flow-power follower-sweep crossings yield cal-loop code-map long-pattern training-map datasheet clean

setup: $(BIN)/pytest

$(BIN)/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# README test command: unit tests, every signoff configuration, then the open items
# The configurations run at once, each into its own log, because gm_core's few
# jobs would otherwise hold up the start of the chain's long ones.
test: setup layout model
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python -m pytest -q tests
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  PATH=$(CURDIR)/$(BIN):$$PATH signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Verilog-A model of the chain, compiled for ngspice
model: build/model/haber_lume.osdi

build/model/haber_lume.osdi: model/haber_lume.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# gm_core drawn from the kit's PCells; the GDS is never committed
layout:
	@$(call KLAYOUT_RUN,layout/gm_core.py)

# doc/gm_core_layout.png
layout-png: layout
	@$(call KLAYOUT_RUN,layout/render_png.py)

# README main job: the whole chain at tt, bits, power and eye
chain: setup layout
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/haber_lume.toml ber --corner tt

stimulus:
	$(PYTHON) -m haber_lume.stimulus

# Controller testbench (Icarus) in build/ctrl_tb
ctrl-tb:
	$(PYTHON) -m haber_lume.ctrl_tb

# Controller place and route under build/flow; CTRL_RTL=FILE runs it on another RTL file
flow:
	$(PYTHON) flow/ctrl_flow.py

# doc/controller_layout.png from the last make flow
flow-png:
	$(PYTHON) flow/ctrl_png.py

# Power estimate of the last make flow, busy and idle, typical corner at 100 MHz
flow-power:
	FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} openroad -no_init -no_splash -exit flow/ctrl_power.tcl

# doc/datasheet_*.png, datasheet_table.rst and datasheet_noise.rst from the folder of a signoff run
RUN ?= build/signoff/haber_lume
LABEL ?= signoff run in $(RUN)

datasheet: setup
	$(BIN)/python -m haber_lume.datasheet $(RUN) --label "$(LABEL)"

clean:
	rm -rf build

# Rout trade: eq_ac at code 0 with the follower current doubled, on a copy of the tree
follower-sweep: setup layout
	rm -rf build/variants/follower2x && mkdir -p build/variants/follower2x/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/variants/follower2x
	cp -r build/gds build/variants/follower2x/build/
	cd build/variants/follower2x && patch -s -p1 < tests/cases/follower_double_bias.patch
	for corner in tt ss_cold ff_cold; do \
	  PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/haber_lume.toml eq_ac --corner $$corner --at code=0 | head -1; \
	  cd build/variants/follower2x && PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/haber_lume.toml eq_ac --corner $$corner --at code=0 | head -1; cd $(CURDIR); \
	done

# OUTSIDE CI: CROSSINGS AND MISMATCH YIELD
# Each sweep keeps what signoff sim printed in build/<sweep>/*.txt and goes on past a missed row.
# signoff sim exits 1 for a missed row as for a failed run, so crossings exits 1 when either happens.
# In yield the bit errors and offsets are the data, so its runs are judged by yield_record alone,
# which fails on a missing run or figure.
CORES ?= 4
SIGNOFF_SIM = PATH=$(CURDIR)/$(BIN):$$PATH signoff sim

# ss_cold and ff_hot are sign-off corners; these are the crossings that are not
CROSSINGS ?= ss_hot_fast_rc,ff_cold_slow_rc
CROSSING_BENCHES ?= eq_ac headroom loops startup slicer
# ber prints the eye, the noise and q_factor
BER_CROSSING ?= ss_hot_fast_rc,ff_cold_slow_rc

crossings: setup layout
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF_SIM) sweeps/crossings.toml $$bench --corner $(CROSSINGS) -j $(CORES) \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 || status=1; \
	  cat build/crossings/$$bench.txt; \
	done; \
	if [ -n "$(BER_CROSSING)" ]; then \
	  $(SIGNOFF_SIM) sweeps/crossings.toml ber --corner $(BER_CROSSING) --at bitrate=100e6 -j $(CORES) \
	    --out build/crossings/ber > build/crossings/ber.txt 2>&1 || status=1; \
	  cat build/crossings/ber.txt; \
	fi; \
	exit $$status

# signoff sim takes 0 samples or at least 2
SAMPLES ?= 20
YIELD_CORNERS ?= tt,ff_cold
# empty leaves out the static offsets and their margin
INPUT_OFFSETS ?= -0.035,-0.03,-0.025,-0.02,0.02,0.025,0.03,0.035
# calibrated at 27 C, then read at -40 and 105 C; it must be one of YIELD_CORNERS
DRIFT_CORNER ?= tt
# offset_sigma of the last sign-off run
REFERENCE_SIGMA ?= 14.69

yield: setup layout
	@mkdir -p build/yield; status=0; \
	$(SIGNOFF_SIM) sweeps/yield.toml offset --corner $(YIELD_CORNERS) --samples 0 -j $(CORES) \
	  --out build/yield/offset_nominal > build/yield/offset_nominal.txt 2>&1; \
	$(SIGNOFF_SIM) sweeps/yield.toml offset --corner $(YIELD_CORNERS) --samples $(SAMPLES) -j $(CORES) \
	  --out build/yield/offset > build/yield/offset.txt 2>&1; \
	$(SIGNOFF_SIM) sweeps/yield.toml ber --corner $(YIELD_CORNERS) --samples $(SAMPLES) --at bitrate=100e6 -j $(CORES) \
	  --out build/yield/ber > build/yield/ber.txt 2>&1; \
	if [ -n "$(INPUT_OFFSETS)" ]; then \
	  $(SIGNOFF_SIM) sweeps/yield.toml ber --corner $(YIELD_CORNERS) --samples 0 --at bitrate=100e6 \
	    --at input_offset=$(INPUT_OFFSETS) -j $(CORES) --out build/yield/margin > build/yield/margin.txt 2>&1; \
	fi; \
	$(SIGNOFF_SIM) sweeps/yield.toml ber_cal --corner $(YIELD_CORNERS) --samples $(SAMPLES) -j $(CORES) \
	  --out build/yield/ber_cal > build/yield/ber_cal.txt 2>&1; \
	$(SIGNOFF_SIM) sweeps/yield.toml trim_drift --corner $(DRIFT_CORNER) --samples $(SAMPLES) -j $(CORES) \
	  --out build/yield/drift > build/yield/drift.txt 2>&1; \
	$(BIN)/python -m haber_lume.yield_record build/yield --corners $(YIELD_CORNERS) --samples $(SAMPLES) \
	  --input-offsets=$(INPUT_OFFSETS) --reference-sigma-mv $(REFERENCE_SIGMA) --drift-corner $(DRIFT_CORNER) \
	  > build/yield/record.txt || status=1; \
	cat build/yield/record.txt; \
	exit $$status

# OUTSIDE CI: CALIBRATION THROUGH THE CONTROLLER ON MORE DIES
# CI runs cal_loop on the worst die of make yield; this records CAL_SAMPLES fixed-seed dies.
CAL_SAMPLES ?= 20
CAL_CORNERS ?= tt

cal-loop: setup layout
	@mkdir -p build/cal_loop; status=0; \
	$(SIGNOFF_SIM) sweeps/cal_loop.toml cal_loop --corner $(CAL_CORNERS) --samples $(CAL_SAMPLES) -j $(CORES) \
	  --out build/cal_loop/run > build/cal_loop/sim.txt 2>&1; \
	$(BIN)/python -m haber_lume.cal_loop_record build/cal_loop/run --corners $(CAL_CORNERS) --samples $(CAL_SAMPLES) \
	  > build/cal_loop/record.txt || status=1; \
	cat build/cal_loop/record.txt; \
	exit $$status

# OUTSIDE CI: MODEL RECORDS
# The model takes its parameters from block runs at each corner, so each record first
# builds the layout and the model. Output stays in build/<record>/.
MAP_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
MAP_BITRATE ?= 100e6
# the corner with the smallest op,on eye in ber
LONG_CORNER ?= ff_cold

code-map: setup layout model
	@mkdir -p build/code_map; status=0; \
	$(SIGNOFF_SIM) signoff/haber_lume.toml code_map --corner $(MAP_CORNERS) --at bitrate=$(MAP_BITRATE) -j $(CORES) \
	  --out build/code_map/$(MAP_BITRATE) > build/code_map/$(MAP_BITRATE).txt 2>&1 || status=1; \
	cat build/code_map/$(MAP_BITRATE).txt; \
	for corner in $$(echo $(MAP_CORNERS) | tr ',' ' '); do \
	  table=$$(find build/code_map/$(MAP_BITRATE) -path "*/code_map/$${corner}_bitrate_*/code_map.txt"); \
	  if [ -z "$$table" ]; then echo "code-map: no table for $$corner" >&2; status=1; else cat $$table; fi; \
	done; \
	exit $$status

long-pattern: setup layout model
	@mkdir -p build/long_pattern; status=0; \
	$(SIGNOFF_SIM) signoff/haber_lume.toml long_pattern --corner $(LONG_CORNER) \
	  --out build/long_pattern/run > build/long_pattern/sim.txt 2>&1 || status=1; \
	cat build/long_pattern/sim.txt; \
	exit $$status

# Training through every channel from 0.7 to 5 MHz at every corner, beside each channel's code map.
# Where no code receives, the training rows are missed by design, so the record alone judges the runs.
TRAINING_CORNERS ?= tt,ss_hot,ss_cold,ff_cold,ff_hot
TRAINING_POLES_MHZ ?= 0.7,1,1.4,2,2.8,4,5

training-map: setup layout model
	@mkdir -p build/training_map; status=0; \
	poles=$$(echo $(TRAINING_POLES_MHZ) | tr ',' '\n' | sed 's/$$/e6/' | paste -sd, -); \
	$(SIGNOFF_SIM) signoff/haber_lume.toml training --corner $(TRAINING_CORNERS) --at fchan=$$poles -j $(CORES) \
	  --out build/training_map/run > build/training_map/sim.txt 2>&1; \
	$(BIN)/python -m haber_lume.training_map build/training_map/run --corners $(TRAINING_CORNERS) \
	  --poles-mhz $(TRAINING_POLES_MHZ) > build/training_map/record.txt || status=1; \
	cat build/training_map/record.txt; \
	exit $$status

