# Column readout channel: build, calibrate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps rtl calibrate column-mismatch test pytest signoff clean

all: rtl

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build/rtl/column_ctrl.vvp: rtl/column_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/column_ctrl.vvp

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

signoff: rtl
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
