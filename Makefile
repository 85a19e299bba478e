# Genfold build and checks

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

BLOCKS := genfold_ota genfold_cmfb genfold_core genfold_bias genfold_clkgen \
          genfold_tg_in genfold_tg_fb genfold_tg_cm genfold_tg_rst
SOURCES := $(BLOCKS:%=xschem/src/%.tcl)
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all schematics netlists main test signoff check clean layout layout-png crossings

all: netlists

# Type out the schematics from their block descriptions
schematics:
	@for source in $(SOURCES); do tclsh tools/schgen.tcl $$source xschem || exit 1; done

# Netlist every schematic with xschem
netlists: $(NETLISTS) build/netlist/genfold_core_r2x.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	@cd xschem && $(XSCHEM) -o ../build/netlist $*.sch > ../build/netlist/$*.log 2>&1 || { cat ../build/netlist/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }
	@echo "netlisted $*"

build/netlist/genfold_core.spice: xschem/genfold_ota.sch xschem/genfold_cmfb.sch

# Known-answer variant of the core for pf_double, R14 and R15 twice as long
build/netlist/genfold_core_r2x.spice: build/netlist/genfold_core.spice tools/variant.tcl
	@tclsh tools/variant.tcl $< $@ _r2x R14:L*2 R15:L*2

# Draw the core in Magic from its block descriptions
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/genfold_core.mag

build/layout/genfold_core.mag: layout/genfold_core.tcl xschem/src/genfold_core.tcl xschem/src/genfold_ota.tcl xschem/src/genfold_cmfb.tcl
	@mkdir -p build/layout
	@rm -f $@
	@cd build/layout && $(MAGIC) ../../layout/genfold_core.tcl < /dev/null > genfold_core.log 2>&1; \
	  status=$$?; grep -E '^(read|[0-9]+ (rows|trunks)|row |genfold_core is|wrote)' genfold_core.log; \
	  if [ $$status -ne 0 ] || ! grep -q '^wrote' genfold_core.log; then tail -20 genfold_core.log; echo "layout failed"; exit 1; fi

# Picture of the layout for the datasheet, drawn by KLayout's Python module
PYTHON_EXE ?= python3

layout-png: build/layout/genfold_core.mag
	$(PYTHON_EXE) layout/genfold_core_png.py build/layout/genfold_core.gds doc/genfold_core_layout.png

# Whole circuit at typical, 5 MS/s: held values against the input
main: netlists
	signoff sim signoff/genfold.toml sh_levels --corner tt
	@cat build/signoff/genfold.sim.sh_levels/spec/sh_levels/tt/post.log

# Own tests: measurement scripts, and schematics that match their descriptions
test:
	tclsh tests/run.tcl

# The skewed-corner rows and the drawn core first, so that the last verdict is the specification's
signoff: netlists layout
	signoff run signoff/genfold_skew.toml
	signoff run signoff/genfold_core.toml
	signoff run signoff/genfold.toml

# Each block's shortest bench where the specification's ranges cross, outside CI, one run folder each
CROSSINGS := ss_cold ff_hot_lowv sf_cold_x fs_hot_x ss_low_rc ff_high_rc
CROSSING_BENCHES := clk ron ota_pf cm_pm hold_pm sh_5m

crossings: netlists layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$corner $$bench"; done; done | \
	  xargs -P 6 -n 2 sh -c 'signoff sim checks/crossings.toml $$1 --corner $$0 --samples 0 --out build/crossings/$$0_$$1 \
	    > build/crossings/$$0_$$1.log 2>&1 || echo "$$1 at $$0 did not run"'
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  grep -E "^(row|$$bench )" build/crossings/$${corner}_$$bench.log | grep -v "_mc," || echo "$$bench at $$corner gave no row"; \
	done; done | tee build/crossings.log
	@! grep -E "did not run|gave no row" build/crossings.log

check: netlists test signoff

clean:
	rm -rf build
