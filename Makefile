SHELL := /bin/bash
CELLS := bootstrap split_dac dac_drive comparator clockgen vm_divider vm_buffer bias decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all netlists cosim logic logic-bench layout convert rules unit-check layout-png datasheet model-plots crossings long-record dynamic-corners rc-settle flow test unit signoff clean

all: netlists cosim layout

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends lines
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem --rcfile xschemrc $(XSCHEM_FLAGS) -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# typed schematics
TYPED := bias vm_divider vm_buffer decap

xschem/split_dac.sch xschem/dac_drive.sch: xschem/%.sch: xschem/split_dac.py
	python3 xschem/split_dac.py $* > $@

$(TYPED:%=xschem/%.sch): xschem/%.sch: xschem/leaf_cells.py
	python3 xschem/leaf_cells.py $*

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/split_dac.gds build/layout/clockgen.gds build/layout/bootstrap.gds build/layout/comparator.gds

build/layout/split_dac_sizes.tcl: xschem/split_dac.py
	@mkdir -p build/layout
	python3 xschem/split_dac.py sizes > $@

# magic writes the generated device cells beside the top cell, so it runs in build/layout
build/layout/split_dac.gds: layout/split_dac.tcl layout/shapes.tcl build/layout/split_dac_sizes.tcl
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/split_dac.tcl split_dac.gds > magic.log 2>&1
	test -s $@

cosim: build/cosim/sar_ctrl.vvp

build/cosim/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $^

# controller testbench around its reference model, and the reset test
TESTBENCHES := sar_ctrl_tb sar_ctrl_reset_tb

logic: $(TESTBENCHES:%=build/logic/%.vvp)

build/logic/sar_ctrl_tb.vvp: tb/sar_ctrl_tb.sv tb/sar_ctrl_reference.sv rtl/sar_ctrl.sv
build/logic/sar_ctrl_reset_tb.vvp: tb/sar_ctrl_reset_tb.sv rtl/sar_ctrl.sv

build/logic/%.vvp:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ -s $* $^

logic-bench: logic
	vvp -n build/logic/sar_ctrl_tb.vvp
	vvp -n build/logic/sar_ctrl_reset_tb.vvp

# make convert LEVELS="0.5 -0.25" CORNER=slow_cold; the eight static levels at typical by default
CORNER := typical
LEVELS :=

convert: all
	python3 bench/convert.py --corner $(CORNER) $(LEVELS)

SPLIT_DAC_GDS := build/layout/split_dac.gds
LABELLED_BLOCKS := bootstrap clockgen comparator

rules:
	python3 layout/rules.py $(SPLIT_DAC_GDS)

# each drawn block in its own folder, where magic writes its generated device cells
build/layout/clockgen.gds: layout/clockgen.tcl layout/shapes.tcl
	@mkdir -p build/layout/clockgen
	cd build/layout/clockgen && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/clockgen.tcl ../clockgen.gds > magic.log 2>&1
	test -s $@

# the comparator's script reads its sizes and nets from the schematic's netlist
build/layout/comparator.gds: layout/comparator.tcl layout/shapes.tcl build/xschem/comparator.spice
	@mkdir -p build/layout/comparator
	cd build/layout/comparator && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator.tcl ../comparator.gds > magic.log 2>&1
	test -s $@

build/layout/bootstrap.gds: layout/bootstrap.tcl layout/shapes.tcl
	@mkdir -p build/layout/bootstrap
	cd build/layout/bootstrap && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bootstrap.tcl ../bootstrap.gds > magic.log 2>&1
	test -s $@

# one unit with a wire under it: its top plate must carry only its fringe
build/layout/unit/unit_check.spice: layout/unit_check.tcl
	@mkdir -p build/layout/unit
	rm -f build/layout/unit/*.mag build/layout/unit/*.ext
	cd build/layout/unit && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/unit_check.tcl > magic.log 2>&1
	test -s $@

unit-check: build/layout/unit/unit_check.spice
	python3 bench/unit_fringe.py $<

layout-png: layout
	python3 layout/plot.py $(SPLIT_DAC_GDS) doc/split_dac_layout.png
	for block in $(LABELLED_BLOCKS); do python3 layout/plot.py build/layout/$$block.gds doc/$${block}_layout.png --width 600 --labels || exit 1; done

# controller through the kit's stock OpenROAD flow into build/flow, then timed at slow and fast
flow:
	flow/run.sh

# datasheet tables and wake plot from the last whole signoff run in build/signoff
WAKE_RUN := build/signoff/sabsar/spec/wake/slow_cold

datasheet:
	python3 doc/datasheet_tables.py build
	python3 doc/wake_plot.py $(WAKE_RUN)/wake_waveform.txt slow_cold doc/wake.png

# datasheet plots from the model parameters that the last signoff run left in build/signoff
model-plots:
	python3 model/plots.py

# 64 conversions near Nyquist at slow_cold, the record that shows a comparator memory; outside CI
LONG_RUN := build/long_record

long-record: all
	signoff sim signoff/sabsar.toml long_record --corner slow_cold --out $(LONG_RUN)

# the dynamic record and its decisions against the settled residue at the slow and fast corners; outside CI
dynamic-corners: all
	signoff sim signoff/sabsar.toml dynamic --corner slow_cold,fast_hot -j 2 --out build/dynamic_corners

# split array extracted with its wiring resistance, settling at every corner; outside CI
rc-settle: all
	signoff run -v bench/rc_settle.toml

# corners outside the locked three, never part of CI; judged into build/signoff/crossings
crossings: all
	signoff run -j 3 -v bench/crossings.toml

unit:
	python3 -m pytest -q tests

# every configuration in signoff/, each run whole even when an earlier one fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all unit rules unit-check signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
