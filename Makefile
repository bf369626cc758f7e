# vernotch

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ss_hot ff_hot
BLOCK_BENCHES := ota integrator_step startup comparator flash summer clockgen bootstrap input_linearity dac_charge dac_weights
MODE ?= fast
LAYOUT_PYTHON ?= $(PYTHON)

.PHONY: all setup layout test typ corners mc crossings solver-check check clean

all: check

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build
	iverilog -g2012 -o build/sequencer.vvp rtl/sequencer.sv

layout: build/gds/dac.gds

build/gds/dac.gds: layout/dac.py | setup
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/dac.py $@

test: setup
	$(PYTHON) -m pytest -v tests

typ: setup layout
ifeq ($(MODE),fast)
	$(SIGNOFF) sim signoff/vernotch.toml modulator --corner tt
else
	@echo "only MODE=fast has a whole-modulator bench so far"; exit 1
endif

corners: setup layout
	for corner in $(CORNERS); do \
		for bench in $(BLOCK_BENCHES); do \
			$(SIGNOFF) sim signoff/vernotch.toml $$bench --corner $$corner || exit 1; \
		done; \
	done

mc: setup
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/vernotch.toml comparator --corner $$corner --samples 30 || exit 1; \
	done

crossings: setup
	$(PYTHON) -m vernotch.crossings $(BLOCK_BENCHES)

solver-check: setup
	$(PYTHON) -m vernotch.solver_check --corner tt --cycles 10

check: test layout
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
