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

.PHONY: all netlist schematics layout rtl logic-bench test eye eye-seeds eye-range-corners eye-vs-code crossings offset-light signoff clean

all: netlist rtl layout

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

# The core's layout: layout/core.tcl in batch Magic on the kit's generators
# (stale .mag files removed first: Magic would draw over them), then
# EXTBlock over the rppd bodies. Writes build/layout/core.gds.
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/core_magic.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log >&2; exit 1; }
	@test -s build/layout/core_magic.gds || { echo "Magic wrote no GDS (build/layout/magic.log)" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/core_magic.gds $@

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

# The trim, then the eye at each of the eight EQ codes, at every corner (design
# review R3-1: the trim's code must lie within one code of the eye's best);
# about 40 minutes on 8 cores; its results are recorded in docs/datasheet.md.
eye-vs-code: all
	signoff sim $(CONFIG) eye_codes --corner tt,ss_cold,ss_hot,ff_cold -j 8 --out build/eye-vs-code

# The crossings (outside CI): benches/crossings.toml adds corners that pair
# transistors, supply, temperature and passives the other way round from the
# locked four. Each block's shortest bench (blk_comp and blk_loop are transients
# of about 6 minutes each) and the whole circuit's ac, stb and
# eye (7-12 minutes each here, last, one at a time) at every crossing. A --corner
# run judges every row (idd_tt reads missed away from tt), so the exit code says
# nothing: each run must print its figures, which land in build/crossings/.
CROSS_CONFIG  := benches/crossings.toml
CROSS_CORNERS := x_ss_cold_tp x_ss_cold_bcs x_ff_hot_lv_tp x_ff_hot_lv_bcs x_ff_cold_wcs \
                 x_ss_cold_hv_wcs x_tt_lv_cold x_tt_lv_hot x_tt_hv_cold x_tt_hv_hot
CROSS_BENCHES := blk_core blk_bias blk_comp blk_loop ac stb eye
crossings: all
	@mkdir -p build/crossings; rm -f build/crossings/figures.txt
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  signoff sim $(CROSS_CONFIG) $$b --corner $$c > build/crossings/$$b.$$c.log 2>&1; \
	  d=build/signoff/crossings.sim.$$b/spec/$$b/$$c; log=$$(ls $$d/run.log $$d/command.log 2>/dev/null | head -1); \
	  grep -q "^$$b $$c: " build/crossings/$$b.$$c.log && test -s "$$log" || \
	    { echo "crossings: $$b at $$c printed no figures (build/crossings/$$b.$$c.log)" >&2; exit 1; }; \
	  grep -E "^[a-z_0-9]+ += +[-+0-9.e]+$$" $$log | grep -v "^raw_" | sed "s/^/$$b $$c /; s/ *= */ = /" >> build/crossings/figures.txt; \
	  grep "^$$b $$c: " build/crossings/$$b.$$c.log | cut -c1-160; \
	done; done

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
