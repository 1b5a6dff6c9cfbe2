# kokcolumncds build and checks
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := preamp cmfb sampler latch bias lshift
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl typ test unit signoff clean

all: netlists rtl

# MAIN JOB
# The whole column at tt: ten pixel levels, with and without 50 mV of pixel offset.
typ: netlists rtl
	signoff sim signoff/kokcolumncds.toml column --corner tt

# CHECKS
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: netlists rtl
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# LOGIC
rtl: build/rtl/column_logic.vvp

build/rtl/column_logic.vvp: benches/column_logic.sv rtl/seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s column_logic benches/column_logic.sv rtl/seq.sv
