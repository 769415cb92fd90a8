# clamod build, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
LAYOUTS := $(patsubst %,build/layout/%.mag,div23_tspc div23_cmos retime_ff)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := build/python-packages.stamp

.PHONY: all netlists layout extracted rtl unit test signoff loop loop-dtc-off plots schematics phase-noise crossings clean

# Python packages of the benches, plots and tests
$(PACKAGES): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

all: netlists layout rtl

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

# Parallel xschem runs need undo_type memory, or some exit 1 with a cut netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.ends' $@ || { echo "xschem wrote no complete subcircuit for $<"; rm -f $@; exit 1; }

# Magic layout of the divider cells and the retiming flop, drawn from their netlists
layout: $(LAYOUTS)

build/layout/%.mag: layout/frontend.py build/xschem/%.spice
	$(PYTHON) layout/frontend.py $*

# Extracted netlists of the drawn cells, for the loop runs outside the sign-off
extracted: $(patsubst build/layout/%.mag,build/extracted/%.spice,$(LAYOUTS))

build/extracted/%.spice: build/layout/%.mag build/xschem/%.spice
	signoff extract signoff/clamod.toml $*

# RTL compiles in Icarus as it will in the loop deck
rtl: build/rtl/clamod_mash.vvp

build/rtl/clamod_mash.vvp: rtl/clamod_mash.sv rtl/clamod_mash_cosim.v
	@mkdir -p build/rtl
	iverilog -g2012 -D CLAMOD_NINT=20 -D CLAMOD_FRAC=6554 -D CLAMOD_GAIN=0 -o $@ rtl/clamod_mash_cosim.v rtl/clamod_mash.sv

unit: all $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Open items first, then every configuration, each ending on its verdict
signoff: all $(PACKAGES)
	@echo "Open items (signoff/pending):"; cat signoff/pending; echo
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

test: unit signoff

# Transistor loop at tt, outside the sign-off, with its lock transient
loop: all extracted $(PACKAGES)
	$(PYTHON) -m clamod.bench loop --corner tt --out build/loop_tt --plot doc/plots/lock_transient.png

# The same loop with the DTC code held at zero, to show the fractional error it cancels
loop-dtc-off: all extracted $(PACKAGES)
	$(PYTHON) -m clamod.bench loop --corner tt --dtc-off --out build/loop_tt_dtc_off

# Tuning curves from the oscillator bench at tt, and the divider layout
plots: all $(PACKAGES)
	signoff sim signoff/clamod.toml oscillator --corner tt
	$(PYTHON) benches/plot_tuning.py
	$(PYTHON) layout/plot.py

# Schematic pictures of the leaf cells for the datasheet, exported as SVG by xschem without a display
PICTURES := $(patsubst xschem/%.sch,doc/schematics/%.png,$(SCHEMATICS))

schematics: $(PICTURES)

doc/schematics/%.png: xschem/%.sch clamod/schematics.py $(PACKAGES)
	$(PYTHON) -m clamod.schematics --rcfile $(XSCHEMRC) --out doc/schematics $<

# Phase noise by source from the blocks bench's jitter estimate at ss
phase-noise: all extracted $(PACKAGES)
	signoff sim signoff/clamod.toml blocks --corner ss --out build/blocks_ss
	$(PYTHON) -m clamod.jitter plot build/blocks_ss/spec/blocks/ss/jitter.json doc/plots/phase_noise.png

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# A failing bench does not stop the others; every run's figures and verdict land in one log.
CROSSING_BENCHES := bias cp pfd bbpd outbuf mon_div16 oscillator divider dtc dtc_timing
CROSSINGS := ss_cold:ss:temp=-40 ff_hot_low:ff:temp=125,vdd=1.71 ss_rc_low:ss_rc_low: ff_rc_high:ff_rc_high:

crossings: all extracted $(PACKAGES)
	@mkdir -p build/crossings; rm -f build/crossings/summary.log
	@for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
	  options=""; for setting in $$(echo $$at | tr ',' ' '); do options="$$options --at $$setting"; done; \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$name ($$corner$$options)" | tee -a build/crossings/summary.log; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner $$options --samples 0 \
	      --out build/crossings/$$bench-$$name >> build/crossings/summary.log 2>&1 \
	      || echo "   $$bench at $$name FAILED (exit $$?)" | tee -a build/crossings/summary.log; \
	  done; \
	done

clean:
	rm -rf build

# Logic synthesis on sky130_fd_sc_hd at tt, failing on latches or unmapped cells
.PHONY: synth

LOGIC_RTL := $(addprefix rtl/,clamod_logic.sv clamod_regs.sv clamod_seq.sv clamod_monitor.sv clamod_lock.sv clamod_lms.sv clamod_mash.sv)
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SYNTH_SCRIPT := read_liberty -lib $(LOGIC_LIBERTY); read_slang $(LOGIC_RTL) --top clamod_logic; hierarchy -check -top clamod_logic; \
  synth -top clamod_logic -flatten; select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch* t:$$sr; \
  dfflibmap -liberty $(LOGIC_LIBERTY) -dont_use *lpflow*; abc -liberty $(LOGIC_LIBERTY) -dont_use *lpflow*; opt_clean; \
  select -assert-none t:$$*; check -assert; rename -wire -suffix _reg; \
  tee -o build/synth/stat.txt stat -liberty $(LOGIC_LIBERTY); write_verilog -noattr build/synth/clamod_logic.v

# abc hangs where TMPDIR is long, so it is set here
synth: $(LOGIC_RTL)
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p '$(SYNTH_SCRIPT)'
	@grep -iE "cells|chip area" build/synth/stat.txt

# Worst div_clk setup path of the unbuffered synthesis netlist at ss, a report that gates nothing
.PHONY: sta-divclk

STA_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

sta-divclk: synth
	STA_LIBERTY=$(STA_LIBERTY) STA_NETLIST=build/synth/clamod_logic.v STA_SDC=flow/divclk.sdc \
	  sta -no_init -no_splash -exit flow/sta_divclk.tcl | tee build/synth/sta_divclk.log
	@grep -q '^div_clk_slack_ns = ' build/synth/sta_divclk.log

# The logic through the stock OpenROAD flow, with slack at the slow and fast corners
.PHONY: flow gls

flow: $(PACKAGES)
	$(PYTHON) -m clamod.logic_flow --out build/flow --no-gls

# Gate-level cold start on the routed logic of the last make flow, with the slow corner's SDF
gls: $(PACKAGES)
	$(PYTHON) -m clamod.logic_flow --out build/flow --reuse
