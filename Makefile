# ------------------------------------------------------------------------------
# Makefile     build, simulate and sign off the rotdq slice
# ------------------------------------------------------------------------------

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CORNER      ?= tt
CONFIGS     := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv rtl lint lane model-cases test unit signoff plots clean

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
	iverilog -g2012 -o build/rtl/all.vvp $(RTL)
	touch $@

rtl: build/rtl/lint.stamp

# ---------------------------------------------------------------- lane

# Main job: the typical-corner transistor lane
lane: venv rtl
	signoff sim signoff/rotdq.toml lane --corner $(CORNER)
	cp build/signoff/rotdq.sim.lane/spec/lane/$(CORNER)/eye.png doc/plots/eye_$(CORNER).png

# ---------------------------------------------------------------- model parameter sets

# The model bench's characterisation at each corner, copied for the logic
# bench. signoff sim exits non-zero here because the drift rows print no
# figure when the bench stops after characterising, so the parameter file
# itself is the check.
MODEL_CORNERS := tt slow fast

model-cases: venv
	@for corner in $(MODEL_CORNERS); do \
	    out=build/signoff/model-cases-$$corner; \
	    rm -f $$out/spec/model/$$corner/parameters.json; \
	    ROTDQ_MODEL_STOP=characterise signoff sim signoff/rotdq.toml model \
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

plots: venv
	$(PYTHON) -m rotdq.channel --plot doc/plots/channel_loss.png

clean:
	rm -rf build sim_build
