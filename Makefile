SHELL := /bin/bash
CELLS := bootstrap split_dac comparator clockgen vm_divider vm_buffer bias decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory'
STATIC_RUN := build/signoff/sabsar.sim.static/spec/static/typical

.PHONY: all netlists cosim convert crossings test unit signoff clean

all: netlists cosim

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends lines
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem --rcfile xschemrc $(XSCHEM_FLAGS) -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# typed schematics
TYPED := bias vm_divider vm_buffer decap

xschem/split_dac.sch: xschem/split_dac.py
	python3 xschem/split_dac.py > $@

$(TYPED:%=xschem/%.sch): xschem/%.sch: xschem/leaf_cells.py
	python3 xschem/leaf_cells.py $*

cosim: build/cosim/sar_ctrl.vvp

build/cosim/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $^

convert: all
	signoff sim signoff/sabsar.toml static --corner typical
	python3 bench/static_error.py --table $(STATIC_RUN)

# corners outside the locked three, never part of CI; judged into build/signoff/crossings
crossings: all
	signoff run -j 3 -v bench/crossings.toml

unit:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/sabsar.toml

test: all unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
