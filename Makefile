# Nukline receiver front end

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/nukline.toml
CORNERS := tt slow fast

.PHONY: all top cosim dc layout plot core unit test clean

all: top

# Calibration logic image for d_cosim
cosim: build/cosim/cal_logic.vvp

build/cosim/cal_logic.vvp: rtl/cal_logic.sv rtl/cal_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s cal_logic_cosim -o $@ rtl/cal_logic_cosim.sv rtl/cal_logic.sv

# Whole receiver at tt, with its table of results
top: cosim
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0
	cat build/signoff/nukline.sim.top/spec/table.md

# Headroom table: Vbe and TIA levels at each corner
dc:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) dc --corner $$corner --samples 0 || exit 1; done

# Drawn core, its picture, and its own sign-off
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py circuits/core.sp circuits/tia.sp circuits/postamp.sp
	$(KLAYOUT_PYTHON) layout/core.py

plot: doc/core_layout.png

doc/core_layout.png: layout/plot.py build/layout/core.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/core.gds $@

core: layout
	$(SIGNOFF) run signoff/core.toml

# Generated PRBS7 drive
benches/prbs7.inc: measure/prbs.py
	$(PYTHON) -m measure.prbs > $@

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# What CI runs: the whole sign-off, the open items and the unit tests
test: cosim
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending || status=1; \
	$(PYTHON) -m unittest discover -s tests -t . || status=1; \
	exit $$status

clean:
	rm -rf build
