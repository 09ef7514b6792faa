# ==============================================================================
# Makefile  builds netlists and the controller, runs sign-off
# ==============================================================================

SHELL      := /bin/bash
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES     := bias chop_in fc_stage chop_out cmfb1 chop_driver rrl stage2 cmfb2 fbnet stepgen
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The configurations with few runs go one after another on two cores, beside
# the one that holds the mismatch samples, each into its own log.
LARGE_CONFIGS := signoff/pewtersense.toml
SMALL_CONFIGS := $(filter-out $(LARGE_CONFIGS),$(CONFIGS))
SMALL_CORES   := 2
TOOLS      := xschem ngspice iverilog yosys openroad klayout signoff python3 magic
PYTHON     := $(or $(PYTHON_EXE),python3)
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := chop_in fc_stage chop_out cmfb1 chop_driver rrl
CORE_GDS   := build/layout/core.gds
FLOW_FILES := $(wildcard flow/*.sh flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)

CROSSINGS_CONFIG  := signoff/records/crossings.toml
CROSSINGS_BENCHES := dcgain stability noise gain offset main step
CROSSINGS         := slow_cold:temp=85 fast_hot_low:

MODEL_CORNERS := tt slow_cold fast_hot
MODEL_RUNS    := build/signoff/pewtersense.sim.model/spec/model
MODEL_RECORD  := signoff/records/model_gain_error.csv
PLOT_ENV      := build/plotenv

.PHONY: all build netlists controller layout picture test unit layout-rules crossings model-sweep plots tools clean

all: build
	signoff sim signoff/pewtersense.toml main --corner tt

build: tools netlists controller layout build/netlist/core_lvs.spice

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------
tools:
	@[ -n "$(PDK_ROOT)" ] || { echo "PDK_ROOT is not set"; exit 1; }
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "kit ihp-sg13g2 not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "tool $$tool not found"; exit 1; }; done

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch | tools
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/netlist/$*.log)"; exit 1; }
	@! grep -nE '\bnet[0-9]+\b' $@ || { echo "$@ has an unnamed net (a pin off its label)"; exit 1; }

# Schematic of the drawn core for LVS: its six leaves under spice/core.spice
build/netlist/core_lvs.spice: $(CORE_LEAVES:%=build/netlist/%.spice) spice/core.spice
	cat $^ > $@

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/resistor_layers.py | tools
	@mkdir -p build/layout
	@rm -f build/layout/core_magic.gds
	CORE_GDS=build/layout/core_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
	  > build/layout/magic.log 2>&1
	@! grep -n 'Error' build/layout/magic.log || { echo "layout/core.tcl failed (see build/layout/magic.log)"; exit 1; }
	@[ -s build/layout/core_magic.gds ] || { echo "magic wrote no GDS (see build/layout/magic.log)"; exit 1; }
	$(PYTHON) layout/resistor_layers.py build/layout/core_magic.gds $@

# Picture of the drawn core for the documents (not part of CI)
picture: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@

# ------------------------------------------------------------------------------
# Controller routed by the stock OpenROAD flow, for the whole-circuit benches
# ------------------------------------------------------------------------------
controller: build/controller/controller.spice

build/flow/controller.v: rtl/controller.sv $(FLOW_FILES) scripts/verilog_to_spice.py | tools
	flow/run.sh build/flow || { rm -f $@; exit 1; }

# flow/run.sh converts the routed netlist itself, as the flow bench needs it too
build/controller/controller.spice: build/flow/controller.v
	@mkdir -p build/controller
	cp build/flow/controller.spice $@

# ------------------------------------------------------------------------------
# Own tests and layout rules
# ------------------------------------------------------------------------------
unit: tools
	$(PYTHON) -m unittest discover -s tests/scripts -p 'test_*.py' -v

layout-rules: build
	$(PYTHON) scripts/layout_rules.py $(CORE_GDS) --cell core --report build/layout/rules.txt

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
test: build
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory layout-rules || status=1; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  rm -f build/$$name.signoff.log build/$$name.signoff.code; \
	done; \
	( for config in $(SMALL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run -j $(SMALL_CORES) $$config > build/$$name.signoff.log 2>&1; \
	    echo $$? > build/$$name.signoff.code; \
	  done ) & \
	small=$$!; \
	for config in $(LARGE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/$$name.signoff.log; \
	  echo $${PIPESTATUS[0]} > build/$$name.signoff.code; \
	done; \
	wait $$small; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  log=build/$$name.signoff.log; \
	  case " $(SMALL_CONFIGS) " in *" $$config "*) echo; echo "== $$config"; cat $$log;; esac; \
	  code=$$(cat build/$$name.signoff.code 2>/dev/null || echo 1); \
	  last=$$(tail -n 1 $$log 2>/dev/null); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ "$$code" -eq 0 ] || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------
# Runs every bench at each crossing one after another (runs of one bench share a
# folder) and keeps going after a failed run, so that misses are recorded too.
crossings: build
	@mkdir -p build/crossings
	@status=0; \
	echo "crossings run $$(date -u '+%Y-%m-%d %H:%M UTC') at $$(git rev-parse --short HEAD)" > build/crossings.txt; \
	for bench in $(CROSSINGS_BENCHES); do \
	  for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; at=$${crossing#*:}; \
	    args="--corner $$corner"; [ -z "$$at" ] || args="$$args --at $$at"; \
	    [ $$bench != offset ] || args="$$args --samples 0"; \
	    log=build/crossings/$$bench.$$corner$${at:+.$$at}.log; \
	    echo "signoff sim $(CROSSINGS_CONFIG) $$bench $$args"; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench $$args > $$log 2>&1; code=$$?; \
	    [ $$code -eq 0 ] || status=1; \
	    { echo; echo "## $$bench $$args (exit $$code)"; grep -v '^Not a sign-off' $$log; } >> build/crossings.txt; \
	  done; \
	done; \
	cat build/crossings.txt; \
	exit $$status

# ------------------------------------------------------------------------------
# Gain error of the model over the input range, outside CI
# ------------------------------------------------------------------------------
# Runs of one bench share a folder, so each corner's parameters are copied out
# before the next corner runs.
model-sweep: build
	@mkdir -p build/model_sweep
	@for corner in $(MODEL_CORNERS); do \
	  echo "signoff sim signoff/pewtersense.toml model --corner $$corner"; \
	  signoff sim signoff/pewtersense.toml model --corner $$corner > build/model_sweep/$$corner.log 2>&1 \
	    || { cat build/model_sweep/$$corner.log; exit 1; }; \
	  head -n 2 build/model_sweep/$$corner.log; \
	  cp $(MODEL_RUNS)/$$corner/model_params.txt build/model_sweep/$$corner.params; \
	done
	$(PYTHON) scripts/model_sweep.py --work build/model_sweep -o $(MODEL_RECORD) \
	  --source "signoff sim signoff/pewtersense.toml model at each corner, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)" \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=build/model_sweep/$(corner).params)

# ------------------------------------------------------------------------------
# Datasheet curves, outside CI
# ------------------------------------------------------------------------------
# matplotlib comes from PyPI into a virtual environment of its own, because the
# kit's Python does not carry it.
plots: build
	@[ -x $(PLOT_ENV)/bin/python ] || { $(PYTHON) -m venv $(PLOT_ENV) && $(PLOT_ENV)/bin/pip install -q matplotlib; }
	$(PLOT_ENV)/bin/python scripts/datasheet_plots.py --doc doc/plots --work build/plots --sweep $(MODEL_RECORD)

clean:
	rm -rf build
