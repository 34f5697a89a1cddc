CELLS := pfd charge_pump loop_filter bias lock_window vco_core cap_bank band_decoder varactor_bank \
         div_buffer prescaler main_counter swallow_counter cal_counter out_buffer serializer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlists layout loop test rtl mash logic flow model plots layout-plots shift-table clean

all: netlists rtl layout

# NETLISTS
# Each run keeps its undo buffer in memory, because xschem runs started together
# can otherwise cut a netlist short.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $<
	$(PYTHON) benches/check_netlist.py $@ $*

# LAYOUT
# Each drawn cell is one Magic script, run from the project's root, that writes build/layout/CELL.gds.
DRAWN := cap_bank varactor_bank vco_core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.magic.log 2>&1 < /dev/null \
	    || { tail -20 build/layout/$*.magic.log; exit 1; }
	@test -s $@ || { echo "$<: no GDS written" >&2; tail -20 build/layout/$*.magic.log; exit 1; }

layout-plots: layout
	for cell in $(DRAWN); do $(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/$$cell.gds doc/layout_$$cell.png; done

# LOGIC
LOGIC_RTL := rtl/synchronizer.sv rtl/lock_detector.sv rtl/band_search.sv rtl/registers.sv \
             rtl/sequencer.sv rtl/mash11.sv rtl/synth_ctrl.sv

rtl: build/rtl/mash11_tb.vvp build/rtl/mash11_cosim.vvp build/rtl/synth_ctrl.vvp build/rtl/reset_tb.vvp

build/rtl/synth_ctrl.vvp: $(LOGIC_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s synth_ctrl -o $@ $(LOGIC_RTL)

build/rtl/reset_tb.vvp: $(LOGIC_RTL) benches/reset_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s reset_tb -o $@ $(LOGIC_RTL) benches/reset_tb.sv

build/rtl/mash11_tb.vvp: rtl/mash11.sv benches/mash11_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/mash11.sv benches/mash11_tb.sv

build/rtl/mash11_cosim.vvp: rtl/mash11.sv benches/mash11_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s mash11_cosim rtl/mash11.sv benches/mash11_cosim.sv

mash: build/rtl/mash11_tb.vvp
	vvp -n $<

# The logic bench: the RTL in Icarus around the Python model of the analog side.
logic:
	$(PYTHON) benches/logic_bench.py

# LOGIC FLOW
# The stock OpenROAD flow on rtl/synth_ctrl.sv for sky130hd, into build/flow.
flow:
	bash flow/run.sh

# LOOP
# The transistor run at N = 30, started in lock, at one corner outside signoff.
loop: netlists rtl
	$(PYTHON) benches/transistor.py --standalone $(CORNER)

# MODEL
# The model bench at tt: every block measured, then the model's figures.
model: netlists rtl
	signoff sim signoff/dropinsynth.toml model --corner tt

# EXTRACTION SHIFT
# Centre frequency of every eighth code and the osc bench's figures, schematic against extracted,
# at the three corners; run with make -j 8.
SHIFT_RUNS := $(foreach corner,tt ss ff,$(foreach view,schematic extracted,$(foreach bench,shift osc,build/shift/$(corner)_$(view)_$(bench).txt)))
shift_part = $(word $(1),$(subst _, ,$(2)))

shift-table: $(SHIFT_RUNS)
	$(PYTHON) benches/shift_table.py build/shift doc/extraction_shift.rst --markdown build/shift/table.md \
	    --run "signoff sim of the shift and osc benches, schematic and extracted, at tt, ss and ff"

build/shift/%.txt: | netlists layout
	@mkdir -p build/shift
	signoff sim signoff/dropinsynth.toml $(call shift_part,3,$*) --corner $(call shift_part,1,$*) \
	    $(if $(filter schematic,$(call shift_part,2,$*)),--schematic) --out build/shift/$* > $@.part \
	    || echo "# signoff sim exited non-zero: a missed row or a failure; the table reads only the figures printed" >> $@.part
	mv $@.part $@

# PLOTS
# From the last signoff run: loop plots at tt, tuning curves at the three corners, and phase noise
# by source at the corner named by NOISE_CORNER.
RUNS ?= build/signoff/dropinsynth/spec
RUN_NAME ?= signoff run
NOISE_CORNER ?= ss

plots:
	$(PYTHON) benches/plot_loop.py $(RUNS)/settling/tt $(RUNS)/transistor/tt --label "settling and transistor benches at tt in $(RUN_NAME), extracted oscillator"
	$(PYTHON) benches/plot_tuning.py $(RUNS)/model/tt/measured.json $(RUNS)/model/ss/measured.json \
	    $(RUNS)/model/ff/measured.json --run "model bench in $(RUN_NAME), extracted oscillator" --output doc/tuning_corners.png
	$(PYTHON) benches/plot_noise.py $(RUNS)/model/$(NOISE_CORNER)/measured.json doc/phase_noise.png \
	    --run "model bench at $(NOISE_CORNER) in $(RUN_NAME), extracted oscillator; estimate"

test: build/rtl/mash11_tb.vvp
	vvp -n build/rtl/mash11_tb.vvp
	verilator --lint-only -Wall rtl/mash11.sv
	verilator --lint-only -Wall -Irtl rtl/synth_ctrl.sv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
