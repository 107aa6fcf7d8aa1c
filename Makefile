# Nukline receiver front end

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/nukline.toml
CORNERS := tt slow fast

CROSSINGS := cold_crossed hot_crossed slow_hot fast_hot_low fast_cold
CORNER ?= tt
SAMPLES ?= 30
PARTS ?= all,families,groups

.PHONY: all top cosim logic dc acquire layout plot plots core trim crossings offset-table flow unit test clean

all: top

# Calibration logic image for d_cosim
cosim: build/cosim/cal_logic.vvp

build/cosim/cal_logic.vvp: rtl/cal_logic.sv rtl/cal_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s cal_logic_cosim -o $@ rtl/cal_logic_cosim.sv rtl/cal_logic.sv

# Calibration logic bench and reset test under Icarus
logic:
	sh tests/logic/run.sh build/logic

# Whole receiver at tt, with its table of results
top: cosim layout
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0
	cat build/signoff/nukline.sim.top/spec/table.md

# Headroom table: Vbe and TIA levels at each corner
# The bench probes nets inside the TIA halves, which keep their names only in the schematic.
dc:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) dc --corner $$corner --samples 0 --schematic || exit 1; done

# Restore loop acquisition at each corner, outside CI, with a table of settle times in us
# Cases: light steps of 30 uA and 1 mA from a cleared loop, and 30 uA with the integrator at either rail.
ACQUIRE_CASES := light=30 light=1000 wind=-1 wind=1

acquire: layout
	rm -rf build/acquire
	status=0; \
	for case in $(ACQUIRE_CASES); do \
	  $(SIGNOFF) sim $(CONFIG) acquire -j 2 --corner tt,slow,fast --samples 0 --at $$case \
	    --out build/acquire/$$(echo $$case | tr = _) || status=1; \
	done; \
	echo; echo "| Case | tt | slow | fast |"; echo "|---|---|---|---|"; \
	for case in $(ACQUIRE_CASES); do \
	  row="| $$case |"; \
	  for corner in $(CORNERS); do \
	    log=$$(ls build/acquire/$$(echo $$case | tr = _)/spec/acquire/$${corner}_*/run.log 2>/dev/null | head -1); \
	    value=$$(sed -n 's/^settle_us = //p' "$$log" 2>/dev/null); \
	    if [ -z "$$value" ]; then value="error"; status=1; fi; \
	    row="$$row $$value |"; \
	  done; \
	  echo "$$row"; \
	done; \
	exit $$status

# Untrimmed offset by device family and HBT group, and the trim reach, at one corner
offset-table:
	$(PYTHON) benches/offset_table.py --corner $(CORNER) --samples $(SAMPLES) --parts $(PARTS)

# Trim reach and untrimmed offset at one corner, e.g. make trim CORNER=slow SAMPLES=10
trim: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --samples $(SAMPLES)
	cat build/signoff/nukline.sim.trim/spec/table.md

# Whole receiver once at each crossing, outside CI
# The top bench has no row in crossings.toml, so each crossing's figures are the lines that sim prints.
crossings: cosim layout
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
	  echo "== top at $$corner"; \
	  $(SIGNOFF) sim signoff/crossings.toml top --corner $$corner --samples 0 > build/crossings/$$corner.txt 2>&1 || status=1; \
	  cat build/crossings/$$corner.txt; \
	done; \
	exit $$status

# Drawn core, its picture, and its own sign-off
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py circuits/core.sp circuits/tia.sp circuits/postamp.sp
	$(KLAYOUT_PYTHON) layout/core.py

plot: doc/core_layout.png

doc/core_layout.png: layout/plot.py build/layout/core.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/core.gds $@

# The datasheet's curves from a finished sign-off run (the model's CSV files at each corner, the top
# bench's waveform at tt and the rssi bench's sweeps), e.g. make plots RUN=build/signoff/nukline, and the
# layout picture
RUN ?= build/signoff/nukline

plots: plot
	$(PYTHON) -m model.plots $(RUN) $(if $(RUN_NAME),--name "$(RUN_NAME)")

core: layout
	$(SIGNOFF) run signoff/core.toml

# Calibration logic through the stock OpenROAD flow into build/flow, with its slack and routing figures
flow:
	flow/run.sh build/flow

# Generated PRBS7 drives
benches/prbs7.inc: measure/prbs.py
	$(PYTHON) -m measure.prbs --grid 25e-12 > $@

benches/prbs7_balanced.inc: measure/prbs.py
	$(PYTHON) -m measure.prbs --balanced --high 1 --start 0.5e-9 --grid 0 --source "Vpattern pattern 0" > $@

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# What CI runs: the whole sign-off of every configuration, the open items and the unit tests
# The configurations and the unit tests run side by side, because each alone leaves cores idle at its
# start and end. Each log is printed whole once its run has ended.
test: cosim layout
	mkdir -p build/test
	status=0; runs=""; \
	$(PYTHON) -m unittest discover -s tests -t . > build/test/unit.log 2>&1 & unit=$$!; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/test/$$name.log 2>&1 & runs="$$runs $$!:$$config"; \
	done; \
	for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "== $${run#*:}"; cat build/test/$$(basename $${run#*:} .toml).log || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending || status=1; \
	wait $$unit || status=1; cat build/test/unit.log; \
	exit $$status

clean:
	rm -rf build
