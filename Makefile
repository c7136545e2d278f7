# Column readout channel: build, calibrate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps rtl layout calibrate column-mismatch crossed-corners test pytest signoff clean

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
calibrate: deps rtl layout
	$(SIGNOFF) sim signoff/column.toml column --corner $(CORNER)
	@cat build/signoff/column.sim.column/spec/column/$(CORNER)/post.log

# two mismatch samples of the whole channel at the typical corner, too long for CI (design review R3)
column-mismatch: deps rtl layout
	@mkdir -p doc/runs
	{ echo "# make column-mismatch: signoff sim of the column bench, typical corner, 2 mismatch samples"; \
	  $(SIGNOFF) sim signoff/column.toml column --corner tt --samples 2 -j 2 --out build/signoff/column-mismatch; \
	  for run in build/signoff/column-mismatch/spec/column/tt_sample_*; do echo "# $$run"; cat $$run/post.log; done; \
	} > doc/runs/column-mismatch.txt 2>&1; status=$$?; cat doc/runs/column-mismatch.txt; exit $$status

# each block's shortest bench once at the crossings of corners/crossed.toml, too many corners for CI
CROSSED := ss_1v08_70c,ff_1v08_70c,ff_1v32_0c,tt_1v2_0c,tt_1v2_70c,ss_bcs_passives,ff_wcs_passives
crossed-corners: deps rtl layout
	@mkdir -p doc/runs
	{ echo "# make crossed-corners: signoff sim of corners/crossed.toml, benches ota comparator dac dac_loop decisions, nominal (no mismatch)"; \
	  $(SIGNOFF) sim corners/crossed.toml ota comparator dac dac_loop decisions --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/signoff/crossed; \
	  echo; cat build/signoff/crossed/spec/table.md; \
	} > doc/runs/crossed-corners.txt 2>&1; status=$$?; cat doc/runs/crossed-corners.txt; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each on its share of the cores, and their reports follow in turn.
JOBS ?= $(shell nproc)
JOBS_comparator ?= 2
JOBS_ctia ?= 1
JOBS_column ?= $(shell n=$$(($(JOBS) - $(JOBS_comparator))); [ $$n -gt 0 ] && echo $$n || echo 1)

signoff: rtl layout
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in column) jobs=$(JOBS_column);; comparator) jobs=$(JOBS_comparator);; ctia) jobs=$(JOBS_ctia);; *) jobs=1;; esac; \
	  $(SIGNOFF) run $$config -j $$jobs > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
