PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all rtl cells layout pictures logic test channel crossed power-cells signoff clean

all: rtl cells layout

rtl: build/rtl/sequencer.vvp

cells: build/rtl/sequencer_cells.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

build/rtl/sequencer_cells.v: rtl/sequencer.sv
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top sequencer -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  tee -o build/rtl/synth_stat.txt stat -liberty $(LIBERTY); write_verilog -noattr $@"

build/rtl/sequencer_cells.spice: build/rtl/sequencer_cells.v scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice sequencer $@

# magic writes the gds and a netlist with parallel fingers merged, klayout adds the rppd blocking layer
layout: build/layout/preamp.gds build/layout/integrator.gds

build/layout/%.gds: layout/%.tcl layout/views.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< < /dev/null

# the layout pictures in doc/ are made here and committed
pictures: layout
	$(PYTHON) scripts/layout_png.py build/layout/preamp.gds doc/preamp_layout.png 1400 520
	$(PYTHON) scripts/layout_png.py build/layout/integrator.gds doc/integrator_layout.png 700 1000

logic:
	bash scripts/logic_bench.sh

test: rtl
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

channel: rtl
	signoff sim signoff/channel.toml channel --corner typical
	SIGNOFF_DIR=build/signoff/channel.sim.channel/spec/channel/typical $(PYTHON) benches/readout.py levels

signoff: all
	@status=0; for config in $(RUNS); do signoff run $$config || status=1; done; exit $$status

# block benches at the crossed corners and the margins of the drawn blocks' schematics, outside ci
crossed: all
	bash scripts/crossed.sh

# several hours of one core: the logic as transistor cells is too slow for ci
power-cells: cells
	signoff sim sweeps/power.toml power_cells --corner typical

clean:
	rm -rf build
