# Column readout channel: build, calibrate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps rtl layout calibrate column-mismatch test pytest signoff clean

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

all: rtl layout

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build/rtl/column_ctrl.vvp: rtl/column_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/column_ctrl.vvp

# drawn core: each script places the kit's PCells and draws its own wiring
build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p $(@D)
	klayout -zz -r $< -rd output=$@

layout: build/gds/ctia.gds build/gds/comparator.gds

# whole channel from power-up at one corner, with its pixel table
calibrate: deps rtl
	$(SIGNOFF) sim signoff/column.toml column --corner $(CORNER)
	@cat build/signoff/column.sim.column/spec/column/$(CORNER)/post.log

# two mismatch samples of the whole channel at the typical corner, too long for CI (design review R3)
column-mismatch: deps rtl
	@mkdir -p doc/runs
	{ echo "# make column-mismatch: signoff sim of the column bench, typical corner, 2 mismatch samples"; \
	  $(SIGNOFF) sim signoff/column.toml column --corner tt --samples 2 -j 2; \
	  for run in build/signoff/column.sim.column/spec/column/tt_sample_*; do echo "# $$run"; cat $$run/post.log; done; \
	} > doc/runs/column-mismatch.txt 2>&1; status=$$?; cat doc/runs/column-mismatch.txt; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
