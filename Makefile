# Genfold build and checks

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

BLOCKS := genfold_ota genfold_cmfb genfold_core genfold_bias genfold_clkgen \
          genfold_tg_in genfold_tg_fb genfold_tg_cm genfold_tg_rst
SOURCES := $(BLOCKS:%=xschem/src/%.tcl)
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all schematics netlists main test signoff check clean layout extracted layout-png crossings curves curves-model schematic-png headroom split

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

# The netlist that the benches of genfold, genfold_skew and genfold_lowv simulate: signoff's extraction
# of the drawn core (its own match against the schematic included), with each set of identical
# parallel fingers written once with m and mult (tools/merge.tcl says why both). ngspice runs it four
# times faster.
extracted: build/extracted/genfold_core_merged.spice

build/extracted/genfold_core_merged.spice: build/layout/genfold_core.mag build/netlist/genfold_core.spice tools/merge.tcl
	@mkdir -p build/extracted
	@signoff extract signoff/genfold_core.toml genfold_core > build/extracted/extract.log 2>&1 || { cat build/extracted/extract.log; exit 1; }
	@tclsh tools/merge.tcl build/extracted/genfold_core.spice $@

# Picture of the layout for the datasheet, drawn by KLayout's Python module
PYTHON_EXE ?= python3

layout-png: build/layout/genfold_core.mag
	$(PYTHON_EXE) layout/genfold_core_png.py build/layout/genfold_core.gds doc/genfold_core_layout.png

# Pictures of the schematics from xschem and rsvg-convert, every one under build/schematic and the OTA
# and CMFB in doc/ too. The two in doc/ are 1150 pixels wide, which keeps each under 150 kB, and the
# rest 2400, so that bias and clkgen can be read.
DOC_SCHEMATICS := genfold_ota genfold_cmfb
RSVG_READY := command -v rsvg-convert > /dev/null || { apt-get update && apt-get install -y librsvg2-bin; } \
  || { echo "rsvg-convert is missing and could not be installed"; exit 1; }

schematic-png: $(BLOCKS:%=xschem/%.sch) $(BLOCKS:%=xschem/%.sym)
	@$(RSVG_READY)
	@mkdir -p build/schematic $(HOME)/.xschem
	@for block in $(BLOCKS); do \
	  rm -f build/schematic/$$block.svg build/schematic/$$block.png; \
	  (cd xschem && xschem -x -q --rcfile xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --svg --plotfile ../build/schematic/$$block.svg $$block.sch > ../build/schematic/$$block.log 2>&1); \
	  if [ ! -s build/schematic/$$block.svg ] || [ -s build/schematic/$$block.log ]; then \
	    cat build/schematic/$$block.log; echo "xschem did not draw $$block.svg cleanly"; exit 1; fi; \
	  case " $(DOC_SCHEMATICS) " in *" $$block "*) width=1150;; *) width=2400;; esac; \
	  rsvg-convert -b white -w $$width build/schematic/$$block.svg -o build/schematic/$$block.png \
	    || { echo "rsvg-convert could not draw $$block.png"; exit 1; }; \
	  echo "drew build/schematic/$$block.png"; \
	done
	@for block in $(DOC_SCHEMATICS); do \
	  cp build/schematic/$$block.png doc/$${block}_schematic.png; \
	  echo "drew doc/$${block}_schematic.png, $$(stat -c %s doc/$${block}_schematic.png) bytes"; \
	done

# Whole circuit at typical, 5 MS/s: held values against the input
main: netlists layout extracted
	signoff sim signoff/genfold.toml sh_levels --corner tt
	@cat build/signoff/genfold.sim.sh_levels/spec/sh_levels/tt/post.log

# Own tests: measurement scripts, and schematics that match their descriptions
test:
	tclsh tests/run.tcl

# The skewed-corner rows, the low-supply fast rows and the drawn core first, so that the last verdict is
# the specification's
signoff: netlists layout extracted
	signoff run signoff/genfold_skew.toml
	signoff run signoff/genfold_lowv.toml
	signoff run signoff/genfold_core.toml
	signoff run signoff/genfold.toml

# Each block's shortest bench where the specification's ranges cross, outside CI, one run folder each
CROSSINGS := ss_cold ff_hot_lowv ff_cold_lowv sf_cold_x fs_hot_x ss_low_rc ff_high_rc
CROSSING_BENCHES := clk ron ota_pf cm_pm hold_pm sh_5m

crossings: netlists layout extracted
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$corner $$bench"; done; done | \
	  xargs -P 6 -n 2 sh -c 'signoff sim checks/crossings.toml $$1 --corner $$0 --samples 0 --out build/crossings/$$0_$$1 \
	    > build/crossings/$$0_$$1.log 2>&1 || echo "$$1 at $$0 did not run"'
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  grep -E "^(row|$$bench )" build/crossings/$${corner}_$$bench.log | grep -v "_mc," || echo "$$bench at $$corner gave no row"; \
	done; done | tee build/crossings.log
	@! grep -E "did not run|gave no row" build/crossings.log

# Split of the worst end-of-hold error into its terms, at ss_hot and tt, outside CI, one run folder each
SPLIT_CORNERS := ss_hot tt

split: netlists layout extracted
	@mkdir -p build/split
	@for corner in $(SPLIT_CORNERS); do echo $$corner; done | xargs -P 2 -n 1 sh -c 'echo "run split at $$0"; \
	  signoff sim checks/split.toml split --corner $$0 --samples 0 --out build/split/$$0 > build/split/$$0.log 2>&1; true'
	@for corner in $(SPLIT_CORNERS); do post=build/split/$$corner/spec/split/$$corner/post.log; \
	  if ! grep -q "^split_err_pct = " $$post 2>/dev/null; then \
	    tail -3 build/split/$$corner.log; echo "split at $$corner did not run, see build/split/$$corner.log"; exit 1; fi; \
	  echo "== $$corner, $$post"; sed -n '/judged samples/,$$p' $$post; \
	done

# Sizing trials of the cascode headroom against the loop gain, on the schematic core and bias, outside CI
headroom: netlists
	tclsh checks/headroom.tcl

# Datasheet curves from named runs on the drawn core, two runs at a time, outside CI
# The PNGs go into doc/, the runs and the data drawn from them stay under build/curves. signoff sim
# also exits with 1 when a row misses, so its log tells whether a run ran. CURVES_MODEL=no leaves out
# the model's spectrum, which needs the model's own run first.
CURVES := build/curves
CURVE_PLOTS := levels settle loop transfer gain pf noise
CURVES_MODEL ?= yes
MODEL_CORNER ?= tt
MODEL_RUN := $(CURVES)/$(MODEL_CORNER)_model/spec/model/$(MODEL_CORNER)
GNUPLOT_READY := command -v gnuplot > /dev/null || { apt-get update && apt-get install -y gnuplot-nox; } \
  || { echo "gnuplot is missing and could not be installed"; exit 1; }; \
  [ -z "$$(gnuplot -e 'set terminal pngcairo' 2>&1)" ] || { echo "gnuplot has no pngcairo terminal"; exit 1; }

curves: netlists layout extracted
	@$(GNUPLOT_READY)
	@mkdir -p $(CURVES) && rm -rf $(CURVES)/data
	@tclsh tools/curves_test.tcl > $(CURVES)/test.log 2>&1 || { cat $(CURVES)/test.log; echo "the curve data script fails its tests"; exit 1; }
	@grep "^curves_test.tcl:" $(CURVES)/test.log
	@set -o pipefail; tclsh tools/curves.tcl runs | xargs -P 2 -L 1 sh -c 'echo "run $$2 at $$1"; log=$(CURVES)/$$1_$$2.log; \
	  signoff sim $$0 $$2 --corner $$1 --samples 0 -j 1 --out $(CURVES)/$$1_$$2 > $$log 2>&1; \
	  if [ $$? -gt 1 ] || ! tclsh tools/curves.tcl ran $$log $$2; then echo "$$2 at $$1 did not run, see $$log"; exit 1; fi'
	@tclsh tools/curves.tcl extract $(CURVES)
	@for plot in $(CURVE_PLOTS); do \
	  rm -f doc/curve_$$plot.png; \
	  gnuplot -c tools/curves/$$plot.gp $(CURVES)/data doc/curve_$$plot.png > $(CURVES)/$$plot.gnuplot.log 2>&1; \
	  if [ $$? -ne 0 ] || [ -s $(CURVES)/$$plot.gnuplot.log ] || [ ! -s doc/curve_$$plot.png ]; then \
	    cat $(CURVES)/$$plot.gnuplot.log; echo "doc/curve_$$plot.png was not drawn"; exit 1; fi; \
	  echo "drew doc/curve_$$plot.png, $$(stat -c %s doc/curve_$$plot.png) bytes"; \
	done
	@if [ "$(CURVES_MODEL)" = no ]; then echo "the model's spectrum is left out (CURVES_MODEL=no)"; \
	  else $(MAKE) --no-print-directory curves-model; fi
	@$(MAKE) --no-print-directory schematic-png

# The model's spectrum at each rate, from the files that the model bench leaves in its run folder
curves-model: netlists layout extracted
	@$(GNUPLOT_READY)
	@mkdir -p $(CURVES)
	@echo "run model at $(MODEL_CORNER)"; log=$(CURVES)/$(MODEL_CORNER)_model.log; \
	  signoff sim signoff/genfold.toml model --corner $(MODEL_CORNER) --samples 0 -j 1 \
	    --out $(CURVES)/$(MODEL_CORNER)_model > $$log 2>&1; \
	  if [ $$? -gt 1 ]; then tail -5 $$log; echo "model at $(MODEL_CORNER) did not run, see $$log"; exit 1; fi
	@for rate in 5m 1m25; do test -f $(MODEL_RUN)/spectrum_$$rate.dat \
	  || { echo "no $(MODEL_RUN)/spectrum_$$rate.dat: run the model at $(MODEL_CORNER) first"; exit 1; }; done
	@tclsh tools/curves.tcl spectrum $(MODEL_RUN)/spectrum_5m.dat $(MODEL_RUN)/spectrum_1m25.dat
	@rm -f doc/curve_model_spectrum.png
	@gnuplot -c tools/curves/model.gp $(MODEL_RUN) $(MODEL_CORNER) doc/curve_model_spectrum.png > $(CURVES)/model.gnuplot.log 2>&1; \
	  if [ $$? -ne 0 ] || [ -s $(CURVES)/model.gnuplot.log ] || [ ! -s doc/curve_model_spectrum.png ]; then \
	    cat $(CURVES)/model.gnuplot.log; echo "doc/curve_model_spectrum.png was not drawn"; exit 1; fi
	@echo "drew doc/curve_model_spectrum.png, $$(stat -c %s doc/curve_model_spectrum.png) bytes"

check: netlists test signoff

clean:
	rm -rf build
