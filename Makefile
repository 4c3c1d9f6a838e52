# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off targets of RENDI
# ---------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
IVERILOG   ?= iverilog
VVP        ?= vvp
SIGNOFF    ?= signoff
CONFIG     := signoff/rendi.toml
JOBS       ?= $(shell nproc)

RTL        := rtl/rendi_ctrl.sv
COSIM      := build/cosim/rendi_ctrl.vvp
POWERUP    := build/cosim/rendi_ctrl_powerup.vvp
LONG       := runs/long.toml
CTRL_TB    := build/tb/rendi_ctrl_tb.vvp
LOGIC_TB   := build/logic/rendi_logic_tb.vvp
LOGIC_LOG  := build/logic/rendi_logic_tb.log
TYPICAL    := tests/cases/rendi_model_typical.params
GMID       := build/gmid/nfet_tt.csv
CORE_GDS   := build/gds/rendi_core.gds
MERGED     := build/extracted/rendi_core_merged.spice
MODEL      := model/rendi_model.sv
MODEL_TB   := build/model/rendi_model_tb.vvp
PACKAGES   := build/requirements.stamp

.PHONY: all channel test pytest logic logic-bench logic-bench-check ctrl-report cosim model model-bench \
        gmid sizing layout layout-png extracted signoff \
        crossings pending clean powerup steering lag mismatch model-transfer model-temperature transfer temperature \
        model-dark-range dark-range \
        plot-runs plots flow-report

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

all: channel

channel: $(COSIM) $(MERGED) | $(PACKAGES)
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0

# ---------------------------------------------------------------------------
# Python packages
# ---------------------------------------------------------------------------

# Into whichever python3 the caller runs, a virtual environment's too
$(PACKAGES): requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test: pytest logic logic-bench-check $(COSIM) $(MERGED) $(MODEL_TB)

pytest: | $(PACKAGES)
	$(PYTHON) -m pytest -q tests

logic: $(CTRL_TB)
	$(VVP) -n $(CTRL_TB) | tee build/tb/rendi_ctrl_tb.log
	grep -q '^failures = 0$$' build/tb/rendi_ctrl_tb.log

ctrl-report: $(CTRL_TB)
	$(VVP) -n $(CTRL_TB)

$(CTRL_TB): $(RTL) tb/rendi_ctrl_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# ---------------------------------------------------------------------------
# Logic around the channel model
# ---------------------------------------------------------------------------

# Only a crash or a missing count fails here. The counts themselves are
# judged by signoff's rows and by logic-bench-check.
logic-bench: $(LOGIC_TB) $(TYPICAL)
	$(VVP) -n $(LOGIC_TB) +params=$(TYPICAL) > $(LOGIC_LOG) 2>&1; status=$$?; \
	cat $(LOGIC_LOG); \
	if [ $$status -ne 0 ]; then echo "logic-bench: vvp exited with $$status" >&2; exit 1; fi; \
	for count in unknown_outputs failures; do \
		grep -Eq "^$$count = [0-9]+$$" $(LOGIC_LOG) || { echo "logic-bench: no $$count line" >&2; exit 1; }; \
	done

logic-bench-check: logic-bench
	grep -q '^failures = 0$$' $(LOGIC_LOG)
	grep -q '^unknown_outputs = 0$$' $(LOGIC_LOG)

$(LOGIC_TB): $(RTL) $(MODEL) tb/rendi_logic_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rendi_logic_tb -o $@ $(filter %.sv,$^)

# ---------------------------------------------------------------------------
# Logic for the channel bench
# ---------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): $(RTL) tb/rendi_ctrl_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rendi_ctrl_cosim -o $@ $^

# The same logic with the whole 2048-clock start-up wait
$(POWERUP): $(RTL) tb/rendi_ctrl_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rendi_ctrl_cosim -P rendi_ctrl_cosim.WAIT_CLOCKS=2048 -o $@ $^

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

model: $(MODEL_TB)

$(MODEL_TB): $(RTL) $(MODEL) model/rendi_model_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rendi_model_tb -o $@ $^

# Block runs, model and transistor sweep at one corner, under signoff
model-bench: $(MERGED) $(MODEL_TB)
	$(PYTHON) -m rendi.model_bench

model-transfer: $(MERGED) $(MODEL_TB)
	$(PYTHON) -m rendi.model_records transfer

model-temperature: $(MERGED) $(MODEL_TB)
	$(PYTHON) -m rendi.model_records temperature

model-dark-range: $(MERGED) $(MODEL_TB)
	$(PYTHON) -m rendi.model_records dark_range

# ---------------------------------------------------------------------------
# Runs too long for CI, recorded in doc/records.rst
# ---------------------------------------------------------------------------

powerup: $(POWERUP) $(MERGED)
	$(SIGNOFF) sim $(LONG) channel_powerup --corner ss_cold,ff_hot -j 2 --out build/records/powerup

steering: $(COSIM) $(MERGED)
	$(SIGNOFF) sim $(LONG) steering --corner ss_cold,ff_hot -j 2 --out build/records/steering

# Lit frames for 200 us after the raw frame
lag: $(COSIM) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) channel --corner ss_cold,ff_hot --samples 0 --at t_stop=664u -j 2 --out build/records/lag

# A sample that misses a row still counts, so the summary runs whatever the verdict
mismatch: $(COSIM) $(MERGED)
	start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) channel --corner tt,ss_cold --samples 32 -j $(JOBS) --out build/records/mismatch; \
	echo "wall time $$(( $$(date +%s) - start )) s on $(JOBS) cores"
	$(PYTHON) -m rendi.mismatch build/records/mismatch/spec/channel

# The model over the 64 codes, the 27 C trim from 0 to 70 C, and the code found at
# 10 nA from 1 to 300 nA of dark current, at every corner
MODEL_RECORDS := runs/model.toml

transfer: $(MERGED) $(MODEL_TB)
	$(SIGNOFF) sim $(MODEL_RECORDS) transfer --corner tt,ss_cold,ff_hot -j 3 --out build/records/transfer

temperature: $(MERGED) $(MODEL_TB)
	$(SIGNOFF) sim $(MODEL_RECORDS) temperature --corner tt,ss_cold,ff_hot -j 3 --out build/records/temperature

dark-range: $(MERGED) $(MODEL_TB)
	$(SIGNOFF) sim $(MODEL_RECORDS) dark_range --corner tt,ss_cold,ff_hot -j 2 --out build/records/dark-range

# Datasheet plots: the model bench and sh_ped at every corner, then the PNGs
plot-runs: $(MERGED) $(MODEL_TB)
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out build/plots/model
	$(SIGNOFF) sim $(CONFIG) sh_ped --corner tt,ss_cold,ff_hot -j 3 --out build/plots/sh_ped

plots: | $(PACKAGES)
	$(PYTHON) -m rendi.plots

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

gmid: $(GMID)

$(GMID): rendi/gmid.py | $(PACKAGES)
	$(PYTHON) -m rendi.gmid --jobs $(JOBS)

sizing: $(GMID)
	for script in rendi/sizing/[a-z]*.py; do \
		echo "== $$script"; $(PYTHON) -m rendi.sizing.$$(basename $$script .py) || exit 1; \
	done

# ---------------------------------------------------------------------------
# Core layout
# ---------------------------------------------------------------------------

layout: $(CORE_GDS)

$(CORE_GDS): layout/rendi_core.py | $(PACKAGES)
	$(PYTHON) layout/rendi_core.py $@

layout-png: doc/rendi_core_layout.png

doc/rendi_core_layout.png: $(CORE_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) $@

extracted: $(MERGED)

$(MERGED): $(CORE_GDS) cells/rendi_core.spice rendi/merge_extracted.py | $(PACKAGES)
	$(SIGNOFF) extract signoff/rendi_core.toml rendi_core
	$(PYTHON) -m rendi.merge_extracted --out $@

# ---------------------------------------------------------------------------
# Control logic through the OpenROAD flow
# ---------------------------------------------------------------------------

flow-report:
	flow/run.sh

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff: $(COSIM) $(MERGED)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run signoff/rendi_core.toml -j $(JOBS)

# Each block's shortest benches at the crossings of the ranges, outside CI
CROSSINGS         := runs/crossings.toml
CROSSING_CORNERS  := ss_hot,ff_low,ss_low_rc,ff_high_rc
CROSSING_BENCHES  := startup restart steer bdi_stab bdi_step ctia_lin ctia_stab sh_droop sh_ped buf_stab cmp
CROSSING_JOBS     ?= 2

crossings:
	status=0; for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench"; \
		$(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
			--out build/crossings/$$bench || status=1; \
	done; exit $$status

pending:
	cat signoff/pending

clean:
	rm -rf build
