# clamod build, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl unit test signoff loop loop-dtc-off plots clean

all: netlists rtl

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

# Parallel xschem runs need undo_type memory, or some exit 1 with a cut netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no complete subcircuit for $<"; rm -f $@; exit 1; }

# RTL compiles in Icarus as it will in the loop deck
rtl: build/rtl/clamod_mash.vvp

build/rtl/clamod_mash.vvp: rtl/clamod_mash.sv rtl/clamod_mash_cosim.v
	@mkdir -p build/rtl
	iverilog -g2012 -D CLAMOD_NINT=20 -D CLAMOD_FRAC=6554 -D CLAMOD_GAIN=0 -o $@ rtl/clamod_mash_cosim.v rtl/clamod_mash.sv

unit: all
	$(PYTHON) -m pytest -q tests

# Open items first, so that the verdict stays the last line
signoff: all
	@echo "Open items (signoff/pending):"; cat signoff/pending; echo
	signoff run signoff/clamod.toml

test: unit signoff

# Transistor loop at tt, outside the sign-off, with its lock transient
loop: all
	$(PYTHON) -m clamod.bench loop --corner tt --out build/loop_tt --plot doc/plots/lock_transient.png

# The same loop with the DTC code held at zero, to show the fractional error it cancels
loop-dtc-off: all
	$(PYTHON) -m clamod.bench loop --corner tt --dtc-off --out build/loop_tt_dtc_off

# Tuning curves from the oscillator bench at tt
plots: all
	signoff sim signoff/clamod.toml oscillator --corner tt
	$(PYTHON) benches/plot_tuning.py

clean:
	rm -rf build
