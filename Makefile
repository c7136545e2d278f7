# Column readout channel: build, calibrate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps rtl layout calibrate column-mismatch crossed-corners dac-settle datasheet hold-bench-iref hold-mismatch hold-sweep noise-groups test pytest signoff clean

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

all: rtl layout

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build/rtl/column_ctrl.vvp: rtl/column_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# controller on the kit's standard cells, for the supply bench
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

build/rtl/column_ctrl.synth.json: rtl/synth.tcl rtl/column_ctrl.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/column_ctrl.spice: build/rtl/column_ctrl.synth.json olari/netlist.py
	$(PYTHON) -m olari.netlist $< $(STDCELL_SPICE) $@ --top column_ctrl \
	  --ports clk rst_n cal dec load sdi row code round reset strobe row_en done limit sdo

rtl: build/rtl/column_ctrl.vvp build/rtl/column_ctrl.spice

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
	( echo "# make column-mismatch: signoff sim of the column bench, typical corner, 2 mismatch samples"; \
	  $(SIGNOFF) sim signoff/column.toml column --corner tt --samples 2 -j 2 --out build/signoff/column-mismatch; \
	  status=$$?; \
	  for run in build/signoff/column-mismatch/spec/column/tt_sample_*; do echo "# $$run"; cat $$run/post.log || status=1; done; \
	  exit $$status; \
	) > doc/runs/column-mismatch.txt 2>&1; status=$$?; cat doc/runs/column-mismatch.txt; exit $$status

# the block benches once at the crossings of corners/crossed.toml, too many corners for CI; a row that misses at
# any of them makes the target exit non-zero after writing its record
CROSSED := ss_1v08_70c,ff_1v08_70c,ff_1v32_0c,tt_1v2_0c,tt_1v2_70c,ss_bcs_passives,ff_wcs_passives
CROSSED_BENCHES := ota comparator dac dac_loop dac_loop_track dac_start dac_drift decisions noise noise_track track track_loop track_start
crossed-corners: deps rtl layout
	@mkdir -p doc/runs
	( echo "# make crossed-corners: signoff sim of corners/crossed.toml, benches $(CROSSED_BENCHES), nominal (no mismatch)"; \
	  $(SIGNOFF) sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/signoff/crossed; \
	  status=$$?; echo; cat build/signoff/crossed/spec/table.md || status=1; exit $$status; \
	) > doc/runs/crossed-corners.txt 2>&1; status=$$?; cat doc/runs/crossed-corners.txt; exit $$status

# DAC settling from power-up at both end codes, with the bench's iref and with the tracking reference
dac-settle: deps
	@mkdir -p doc/runs
	{ echo "# make dac-settle: signoff sim of the dac_settle and dac_settle_track benches, nominal (no mismatch)"; \
	  $(SIGNOFF) sim signoff/column.toml dac_settle dac_settle_track --corner tt,slow,fast --samples 0 -j $(JOBS) \
	    --out build/signoff/dac-settle; \
	} > doc/runs/dac-settle.txt 2>&1; status=$$?; cat doc/runs/dac-settle.txt; exit $$status

# integrator noise by device group at tt and fast, with either reference, and with the blind string's own noise
# (a row that misses makes the target exit non-zero after writing its record)
noise-groups: deps rtl layout
	@mkdir -p doc/runs
	( echo "# make noise-groups: signoff sim of the noise and noise_track benches at tt and fast, nominal (no mismatch)"; \
	  $(SIGNOFF) sim signoff/column.toml noise noise_track --corner tt,fast --samples 0 -j $(JOBS) --out build/signoff/noise-groups; \
	  status=$$?; \
	  $(SIGNOFF) sim signoff/column.toml noise_track --corner tt,fast --samples 0 --at blind_noisy=1 -j $(JOBS) \
	    --out build/signoff/noise-groups-blind || status=1; \
	  for run in noise/tt noise/fast noise_track/tt noise_track/fast; do \
	    echo; echo "# $$run"; cat build/signoff/noise-groups/spec/$$run/post.log || status=1; \
	  done; \
	  for run in build/signoff/noise-groups-blind/spec/noise_track/*; do \
	    echo; echo "# noise_track, blind string with its thermal noise, $${run##*/}"; cat $$run/post.log || status=1; \
	  done; exit $$status; \
	) > doc/runs/noise-groups.txt 2>&1; status=$$?; cat doc/runs/noise-groups.txt; exit $$status

# datasheet plots, each from its own runs; the model's calibrations use the block parameters of each corner
DATASHEET_RUNS := build/signoff/datasheet
DATASHEET_TABLES := build/datasheet
DATASHEET_SETS ?= 100
datasheet: deps rtl layout
	$(SIGNOFF) sim signoff/column.toml ota dac model --corner tt,slow,fast --samples 0 -j $(JOBS) --out $(DATASHEET_RUNS)
	@mkdir -p $(DATASHEET_TABLES)
	for run in tt:27 slow:0 fast:70; do \
	  corner=$${run%:*}; params=$(DATASHEET_RUNS)/spec/model/$$corner/model_params.txt; \
	  $(PYTHON) -m olari.model run --params $$params --errors benches/pixels.spice \
	    --tsub 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 --out $(DATASHEET_TABLES)/model-tsub-$$corner.csv || exit 1; \
	  $(PYTHON) -m olari.model run --params $$params --random $(DATASHEET_SETS) --seed 1 --tsub $${run#*:} \
	    --out $(DATASHEET_TABLES)/model-random-$$corner.csv || exit 1; \
	done
	$(PYTHON) -m olari.plots ota $(DATASHEET_RUNS) doc/ota-loop.png \
	  --caption "make datasheet: bench ota of signoff sim signoff/column.toml --corner tt,slow,fast --samples 0"
	$(PYTHON) -m olari.plots dac $(DATASHEET_RUNS) doc/dac-transfer.png \
	  --caption "make datasheet: bench dac of signoff sim signoff/column.toml --corner tt,slow,fast --samples 0"
	$(PYTHON) -m olari.plots tsub $(DATASHEET_TABLES) doc/model-substrate.png \
	  --caption "make datasheet: python3 -m olari.model run, errors of benches/pixels.spice, parameters of the model bench"
	$(PYTHON) -m olari.plots histogram $(DATASHEET_TABLES) doc/model-histogram.png \
	  --caption "make datasheet: python3 -m olari.model run --random $(DATASHEET_SETS) --seed 1, substrate at the corner temperature"
	klayout -zz -r layout/png.py -rd gds=build/gds/ctia.gds -rd png=doc/ctia-layout.png
	klayout -zz -r layout/png.py -rd gds=build/gds/comparator.gds -rd png=doc/comparator-layout.png

# Shutterless hold: the model bench at 0, 27 and 70 C, with the tracking reference's DAC levels too (track=1),
# then codes found at 27 C and read from 0 to 70 C on the model, with the block parameters interpolated.
# The last lines of the record are the CPU time of this shell and of the runs it started (user, system).
HOLD_RUNS := build/signoff/hold-sweep
HOLD_TABLES := build/hold-sweep
HOLD_SETS ?= 100
hold-sweep: deps rtl layout
	@mkdir -p doc/runs
	( echo "# make hold-sweep: signoff sim of the model bench with --corner tt,slow,fast --at temp=0,27,70 --at track=1, then python3 -m olari.model hold"; \
	  $(SIGNOFF) sim signoff/column.toml model --corner tt,slow,fast --at temp=0,27,70 --at track=1 --samples 0 -j $(JOBS) --out $(HOLD_RUNS) && \
	  echo && $(PYTHON) -m olari.model hold --runs $(HOLD_RUNS) --errors benches/pixels_near.spice \
	    --random $(HOLD_SETS) --seed 1 --step 5 -j $(JOBS) --out $(HOLD_TABLES); status=$$?; \
	  echo; echo "# CPU time"; times; exit $$status; \
	) > doc/runs/hold-sweep.txt 2>&1; status=$$?; cat doc/runs/hold-sweep.txt; [ $$status -eq 0 ] || exit $$status
	$(PYTHON) -m olari.plots hold $(HOLD_TABLES) doc/model-hold.png \
	  --caption "make hold-sweep: python3 -m olari.model hold --random $(HOLD_SETS) --seed 1, block runs at 0, 27 and 70 C"

# the hold bench with the bench's fixed iref in place of the tracking reference, at every corner, too long for CI;
# the hold row is expected to fail without the tracking reference, and the target then exits non-zero
hold-bench-iref: deps rtl layout
	@mkdir -p doc/runs
	( echo "# make hold-bench-iref: signoff sim of the hold bench with -D hold_reference=bench, tracking reference left out"; \
	  $(SIGNOFF) sim signoff/column.toml hold -D hold_reference=bench --corner tt,slow,fast --samples 0 -j 3 \
	    --out build/signoff/hold-bench-iref; \
	  status=$$?; \
	  for corner in tt slow fast; do echo "# $$corner"; cat build/signoff/hold-bench-iref/spec/hold/$$corner/command.log || status=1; done; \
	  exit $$status; \
	) > doc/runs/hold-bench-iref.txt 2>&1; status=$$?; cat doc/runs/hold-bench-iref.txt; exit $$status

# the hold bench at the fast corner with four mismatch samples, too long for CI
hold-mismatch: deps rtl layout
	@mkdir -p doc/runs
	( echo "# make hold-mismatch: signoff sim signoff/column.toml hold --corner fast --samples 4 -j $(JOBS)"; \
	  $(SIGNOFF) sim signoff/column.toml hold --corner fast --samples 4 -j $(JOBS) --out build/signoff/hold-mismatch; \
	  status=$$?; \
	  for run in build/signoff/hold-mismatch/spec/hold/fast build/signoff/hold-mismatch/spec/hold/fast_sample_*; do \
	    echo "# $$run"; cat $$run/command.log || status=1; \
	  done; exit $$status; \
	) > doc/runs/hold-mismatch.txt 2>&1; status=$$?; cat doc/runs/hold-mismatch.txt; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

# The configurations run side by side and their reports follow in turn. The column configuration may use every
# core, because the other two finish within minutes and would otherwise leave theirs idle for the rest of the run.
JOBS ?= $(shell nproc)
JOBS_comparator ?= 2
JOBS_ctia ?= 1
JOBS_column ?= $(JOBS)

signoff: rtl layout
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in column) jobs=$(JOBS_column);; comparator) jobs=$(JOBS_comparator);; ctia) jobs=$(JOBS_ctia);; *) jobs=1;; esac; \
	  $(SIGNOFF) run $$config -j $$jobs > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
