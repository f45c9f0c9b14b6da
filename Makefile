# eqtia: builds every view from source and runs the benches.
# `make` netlists the xschem cells and compiles the logic; `make test` runs the
# Python tests; `make eye` runs the eye bench at the typical corner; `make signoff`
# runs the whole sign-off (minutes; CI runs it through .ci/run).

SHELL     := /bin/bash
PYTHON    ?= python3
XSCHEM    ?= xschem
IVERILOG  ?= iverilog
CONFIG    := signoff/eqtia.toml

SCH       := $(wildcard xschem/*.sch)
SYM       := $(wildcard xschem/*.sym)
NETLISTS  := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCH))
RTL       := $(wildcard rtl/*.sv)

.PHONY: all netlist schematics rtl logic-bench test eye eye-seeds eye-range-corners offset-light signoff clean

all: netlist rtl

netlist: $(NETLISTS)

# The cells' schematics are written by their scripts in xschem/gen (each .sch
# says so); CI regenerates them and fails if the committed ones differ.
GEN := $(filter-out xschem/gen/sch.py xschem/gen/xs.py,$(wildcard xschem/gen/*.py))
schematics:
	@for script in $(GEN); do $(PYTHON) $$script || exit 1; done

# xschem writes a hierarchical netlist; the undo setting and the .xschem folder
# let several runs start in the same second (xschem otherwise exits 1 for some).
build/netlist/%.spice: xschem/%.sch $(SCH) $(SYM) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

rtl: build/rtl/sar.vvp

# The calibration logic as Icarus compiles it for ngspice's d_cosim (ivlng).
build/rtl/sar.vvp: $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s sar rtl/sar.sv

# The logic's self-checking bench in Icarus: prints failures and reset_unknowns.
build/rtl/tb_sar.vvp: $(RTL) rtl/bench/tb_sar.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ -s tb_sar rtl/sar.sv rtl/bench/tb_sar.sv

logic-bench: build/rtl/tb_sar.vvp
	vvp -n build/rtl/tb_sar.vvp

test: all
	$(PYTHON) -m pytest -q tests

eye: all
	signoff sim $(CONFIG) eye --corner tt

# The eye bench over 30 fixed-seed mismatch samples at tt (design review DR5:
# bit errors with the calibrated offset of each sample); about 30 minutes on
# 8 cores; its results are recorded in docs/datasheet.md.
eye-seeds: all
	signoff sim $(CONFIG) eye --corner tt --samples 30

# The range-switch eye run at the corners that CI leaves out (about 5 minutes
# each, one at a time); its results are recorded in docs/datasheet.md.
eye-range-corners: all
	@for corner in ss_cold ss_hot ff_cold; do signoff sim $(CONFIG) eye_range --corner $$corner || exit 1; done

# Calibration under 10 uA of mean light in both ranges over 30 fixed-seed
# mismatch samples at tt and ss_cold (120 transients, about 20 minutes on 8
# cores): rows in signoff/long/offset_light.toml, outside CI; its results are
# recorded in docs/datasheet.md.
offset-light: all
	signoff sim signoff/long/offset_light.toml offset_light --samples 30

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
