# clamod build, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl test signoff loop plots clean

all: netlists rtl

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

# Parallel xschem runs need undo_type memory, or some exit 1 with a cut netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no complete subcircuit for $<"; rm -f $@; exit 1; }

clean:
	rm -rf build
