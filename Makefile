# craxo build

PDK_ROOT ?= /opt/pdk
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG := signoff/craxo.toml
CORNER ?= typical

.PHONY: all sequencer run balance test signoff tables clean

all: sequencer sequencer-cosim build/sequencer/preset_run.ic

# Synthesise the sequencer and write its gate netlist as SPICE
sequencer: build/sequencer/sequencer.spice

build/sequencer/stdcell.lib:
	mkdir -p $(@D)
	ln -sf $(STDCELL_LIB) $@

build/sequencer/sequencer.v: rtl/sequencer.sv rtl/synth.ys build/sequencer/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/sequencer/synth.log rtl/synth.ys

build/sequencer/sequencer.spice: build/sequencer/sequencer.v tools/netlist_spice.py
	python3 tools/netlist_spice.py $< -o $@

# Preset the gate-level sequencer into RUN for its power run
build/sequencer/preset_run.ic: build/sequencer/sequencer.v tools/seq_preset.py
	python3 tools/seq_preset.py --netlist $< --state RUN --count 30 --prefix xsequencer --vdd vdd > $@

# Run the steady whole-macro bench at one corner
run: all
	signoff sim $(CONFIG) steady --corner $(CORNER)

# Run the two energy-balance benches at one corner
balance: all
	signoff sim $(CONFIG) balance80 --corner $(CORNER)
	signoff sim $(CONFIG) balance240 --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# Regenerate the committed sizing tables
tables:
	python3 tools/tables.py

clean:
	rm -rf build

# Sequencer cosim
# The RTL and its preset wrapper compiled for Icarus, which circuit/sequencer_cosim.spice runs under d_cosim
.PHONY: sequencer-cosim

sequencer-cosim: build/sequencer/sequencer_preset.vvp

build/sequencer/sequencer_preset.vvp: rtl/sequencer.sv bench/sequencer_preset.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sequencer_preset -o $@ $^
