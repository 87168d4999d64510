# ------------------------------------------------------------------------------
# Makefile     build, simulate and sign off the rotdq slice
# ------------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CORNER      ?= tt
CONFIGS     := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv rtl lint lane lane-quiet crossed model model-cases results test unit signoff plots clean

all: lane

# ---------------------------------------------------------------- environment

$(VENV)/stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/stamp

# ---------------------------------------------------------------- logic

RTL := $(wildcard rtl/*.sv)

build/rtl/lint.stamp: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall $(RTL) --top-module tx_gear
	verilator --lint-only -Wall $(RTL) --top-module rx_gear
	verilator --lint-only -Wall $(RTL) --top-module rotdq_logic
	iverilog -g2012 -o build/rtl/all.vvp $(RTL)
	touch $@

rtl: build/rtl/lint.stamp

lint: rtl

# ---------------------------------------------------------------- lane

LANE_OUT   := build/lane/$(CORNER)
LANE_RUN   := $(LANE_OUT)/spec/lane/$(CORNER)
QUIET_OUT  := build/lane/quiet_$(CORNER)
QUIET_RUN  := $(QUIET_OUT)/spec/lane/$(CORNER)

# Main job: the transistor lane at one corner. signoff sim exits non-zero
# while a row of the lane still has no figure (the model agreement), so its
# status is dropped by the pipe and the job judges the run by the lane's own
# output: the eye picture is written only after the run's figures.
lane: venv rtl
	@rm -rf $(LANE_OUT) && mkdir -p $(LANE_OUT)
	signoff sim signoff/rotdq.toml lane --corner $(CORNER) -j 1 --out $(LANE_OUT) 2>&1 \
	    | tee $(LANE_OUT).log
	@test -f $(LANE_RUN)/eye.png || { echo "lane: the run gave no figures, see" \
	    "$(LANE_RUN)/command.log" >&2; exit 1; }
	cp $(LANE_RUN)/eye.png doc/plots/eye_$(CORNER).png
	$(PYTHON) -m rotdq.plots $(LANE_RUN)/training/training_result.json \
	    --scan doc/plots/margin_scan_$(CORNER).png --trace doc/plots/training_$(CORNER).png \
	    --title "lane bench at $(CORNER), make lane, model"
	@echo "rows not met at $(CORNER):"
	@rows=$$(grep '^row ' $(LANE_OUT).log | grep -v ', met'); \
	    if [ -n "$$rows" ]; then echo "$$rows" | sed 's/^/    /'; else echo "    none"; fi

# Same run with both aggressors held quiet, for the energy split (outside CI)
lane-quiet: venv rtl
	@rm -rf $(QUIET_OUT) && mkdir -p $(QUIET_OUT)
	ROTDQ_AGGRESSORS=off signoff sim signoff/rotdq.toml lane --corner $(CORNER) -j 1 \
	    --out $(QUIET_OUT) 2>&1 | tee $(QUIET_OUT).log
	@test -f $(QUIET_RUN)/eye.png || { echo "lane-quiet: the run gave no figures, see" \
	    "$(QUIET_RUN)/command.log" >&2; exit 1; }
	@grep -h '^energy_pj_per_bit' $(QUIET_RUN)/command.log | sed 's/^/aggressors off: /'
	@test ! -f $(LANE_RUN)/command.log || grep -h '^energy_pj_per_bit' \
	    $(LANE_RUN)/command.log | sed 's/^/aggressors on:  /'

# ---------------------------------------------------------------- crossed corners

# Each block's shortest bench at the four crossed corners of
# crossed/rotdq_crossed.toml, outside CI. Every run's log stays in
# build/crossed, and doc/crossed.rst is rewritten from the row lines that
# signoff sim prints, failures too.
CROSSED_CORNERS := slow_cold fast_hot_low slow_bcs fast_wcs
CROSSED_BENCHES := vref slicer drv_dc odt_dc drv_edge zq ser8 des8 divider dqs_rx strobe
CROSSED_JOBS    ?= 4

CROSSED_TABLE   ?= $(CROSSED_BENCHES)

# CROSSED_BENCHES may name a few benches to run again; CROSSED_TABLE names
# every bench whose logs go into the table.
crossed: venv rtl
	@mkdir -p build/crossed
	@for bench in $(CROSSED_BENCHES); do rm -rf build/crossed/$$bench-*; done
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    echo "$$bench $$corner"; done; done \
	  | xargs -P $(CROSSED_JOBS) -L 1 sh -c 'signoff sim crossed/rotdq_crossed.toml $$0 \
	    --corner $$1 -j 1 --out build/crossed/$$0-$$1 > build/crossed/$$0-$$1.log 2>&1; \
	    echo "exit $$?" >> build/crossed/$$0-$$1.log'
	$(PYTHON) -m rotdq.crossed build/crossed doc/crossed.rst \
	    --benches $(CROSSED_TABLE) --corners $(CROSSED_CORNERS)

# ---------------------------------------------------------------- model bench

# The model bench at one corner, as CI runs it at each.
MODEL_OUT := build/model/$(CORNER)

model: venv rtl
	@rm -rf $(MODEL_OUT) && mkdir -p $(MODEL_OUT)
	ROTDQ_GENERATED_BY="make model CORNER=$(CORNER)" \
	    signoff sim signoff/rotdq.toml model --corner $(CORNER) -j 1 --out $(MODEL_OUT) 2>&1 \
	    | tee $(MODEL_OUT).log

# ---------------------------------------------------------------- model parameter sets

# The model bench's characterisation at each corner, copied for the logic
# bench. signoff sim exits non-zero here because the drift rows print no
# figure when the bench stops after characterising, so the parameter file
# itself is the check. MODEL_CORNERS may name one corner, so that the three
# corners can run side by side.
MODEL_CORNERS ?= tt slow fast

model-cases: venv
	@for corner in $(MODEL_CORNERS); do \
	    out=build/signoff/model-cases-$$corner; \
	    rm -f $$out/spec/model/$$corner/parameters.json; \
	    ROTDQ_MODEL_STOP=characterise ROTDQ_GENERATED_BY="make model-cases" \
	        signoff sim signoff/rotdq.toml model \
	        --corner $$corner -j 1 --out $$out; \
	    test -f $$out/spec/model/$$corner/parameters.json || exit 1; \
	    cp $$out/spec/model/$$corner/parameters.json tests/cases/model_$$corner.json; \
	done

# ---------------------------------------------------------------- tests

unit: venv rtl
	$(PYTHON) -m pytest -q tests

signoff: venv rtl
	@for config in $(SIGNOFF_CONFIGS); do \
	    signoff run $$config || exit 1; \
	done
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

test: unit signoff

# Results tables of the README from the last signoff run; RUN names it.
results: venv
	$(PYTHON) -m rotdq.datasheet build/signoff/rotdq README.md --run "$(RUN)"

plots: venv
	$(PYTHON) -m rotdq.channel --plot doc/plots/channel_loss.png

clean:
	rm -rf build sim_build
