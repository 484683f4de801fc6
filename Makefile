# Downconverter build, main bench and tests
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT ?= klayout
LAYOUTS := lo1_quadrature first_mixer second_mixer polyphase

.PHONY: all setup chain flow rtl layout pictures capacitances crossings convergence model-arguments sweeps plots unit test clean

all: rtl layout

# Sequencer for ngspice's d_cosim (Icarus)
rtl: build/sequencer_cosim.vvp

build/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# Drawn blocks, one klayout.db script a cell, with the kit's PCells
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $< -rd output=$@

# Layout pictures for the documents (doc/*_layout.png)
pictures: layout
	for cell in $(LAYOUTS); do $(PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# Extracted net capacitances of the drawn blocks, by phase and between the I and Q paths
capacitances: layout
	$(SIGNOFF) extract signoff/second_mixer.toml second_mixer
	$(SIGNOFF) extract signoff/polyphase.toml polyphase
	$(SIGNOFF) extract signoff/first_mixer.toml first_mixer
	$(PYTHON) tools/node_capacitance.py build/extracted/second_mixer.spice 'if1*' 'if2*' --cross if1i if1q --cross ii qq --cross ii qi --cross iq qq --cross iq qi
	$(PYTHON) tools/node_capacitance.py build/extracted/polyphase.spice 'in_*' 's1_*' 's2_*' 'out_*'
	$(PYTHON) tools/node_capacitance.py build/extracted/first_mixer.spice 'if1*' 'q[iq]_*' --cross if1i if1q --cross qi qq
	$(SIGNOFF) extract signoff/lo1_quadrature.toml lo1_quadrature
	$(PYTHON) tools/node_capacitance.py build/extracted/lo1_quadrature.spice 'in[01]*' 'mid*' 'ph*' 'i_*' 'q_*' --cross i q

# The main job: the whole chain at the typical corner
chain: rtl layout
	$(SIGNOFF) sim signoff/imagemixer.toml chain --corner tt

# The sequencer through the stock OpenROAD flow, about one CPU-minute
flow:
	$(SIGNOFF) sim signoff/imagemixer.toml flow --corner tt

# The chain bench's run lengths, tolerances and methods against 800 ns runs by gear at 3 ps (outside CI,
# about 52 CPU-minutes at tt)
CORNER ?= tt
convergence: rtl layout
	$(SIGNOFF) sim benches/studies.toml convergence --corner $(CORNER)

# Nominal chip-model parameters at tt for the sequencer testbench (benches/sequencer_model.args)
MISMATCH_RUN := build/signoff/imagemixer.sim.mismatch/spec/mismatch/tt
model-arguments: rtl layout
	$(SIGNOFF) sim signoff/imagemixer.toml mismatch --corner tt --samples 0
	{ echo "# Chip model parameters without mismatch at tt, written by make model-arguments"; \
	  cat $(MISMATCH_RUN)/model.args; } > benches/sequencer_model.args

# The chip model across the channel and against LO quadrature and core gain errors, at tt
SWEEPS_RUN := build/signoff/studies.sim.sweeps/spec/sweeps/tt
sweeps: rtl layout
	$(SIGNOFF) sim benches/studies.toml sweeps --corner tt

# Datasheet curves in doc/, from the sweeps and a whole signoff run of the chip (make test)
SIGNOFF_RUN ?= build/signoff/imagemixer
plots:
	$(PYTHON) tools/datasheet_plots.py $(SWEEPS_RUN) $(SIGNOFF_RUN) doc

# Block benches at the crossings of process, passives, supply and temperature (outside CI)
crossings:
	$(PYTHON) tools/crossings.py

# Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

unit: setup
	$(PYTHON) -m pytest -q tests

test: setup rtl layout unit
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build spec
