# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off targets of RENDI
# ---------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
SIGNOFF  ?= signoff
CONFIG   := signoff/rendi.toml
JOBS     ?= $(shell nproc)

RTL      := rtl/rendi_ctrl.sv
COSIM    := build/cosim/rendi_ctrl.vvp
CTRL_TB  := build/tb/rendi_ctrl_tb.vvp
GMID     := build/gmid/nfet_tt.csv

.PHONY: all channel test pytest logic ctrl-report cosim gmid sizing signoff crossings pending clean

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

all: channel

channel: $(COSIM)
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test: pytest logic $(COSIM)

pytest:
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
# Logic for the channel bench
# ---------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): $(RTL) tb/rendi_ctrl_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rendi_ctrl_cosim -o $@ $^

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

gmid: $(GMID)

$(GMID): rendi/gmid.py
	$(PYTHON) -m rendi.gmid --jobs $(JOBS)

sizing: $(GMID)
	for script in rendi/sizing/[a-z]*.py; do \
		echo "== $$script"; $(PYTHON) -m rendi.sizing.$$(basename $$script .py) || exit 1; \
	done

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff: $(COSIM)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# Each block's shortest benches at the crossings of the ranges, outside CI
CROSSINGS         := runs/crossings.toml
CROSSING_CORNERS  := ss_hot,ff_low,ss_low_rc,ff_high_rc
CROSSING_BENCHES  := startup steer bdi_stab bdi_step ctia_lin ctia_stab sh_droop sh_ped buf_stab
CROSSING_JOBS     ?= 2

crossings:
	status=0; for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench"; \
		$(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) \
			--out build/crossings/$$bench || status=1; \
	done; exit $$status

pending:
	cat signoff/pending

clean:
	rm -rf build
