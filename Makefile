# ==============================================================================
# Makefile  builds netlists and the controller, runs sign-off
# ==============================================================================

SHELL      := /bin/bash
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES     := bias chop_in fc_stage chop_out cmfb1 chop_driver stage2 cmfb2 fbnet stepgen
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS      := xschem ngspice iverilog yosys signoff python3
CELLS      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_LIB   := $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(CELLS)/spice/sg13g2_stdcell.spice
DONT_USE   := sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2
CTRL_PORTS := CLK RST_N TEST CHOP_EN STEP_ON READ_OFF READ_ON

.PHONY: all build netlists cosim controller test tools clean

all: build
	signoff sim signoff/pewtersense.toml main --corner tt

build: tools netlists cosim controller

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

# ------------------------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------------------------
cosim: build/cosim/controller_cosim.vvp

build/cosim/controller_cosim.vvp: rtl/controller.sv rtl/controller_cosim.sv | tools
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ rtl/controller_cosim.sv rtl/controller.sv

# ------------------------------------------------------------------------------
# Controller on the kit's standard cells, for the whole-circuit benches
# ------------------------------------------------------------------------------
controller: build/controller/controller.spice

build/controller/controller.v: rtl/controller.sv | tools
	@mkdir -p build/controller
	yosys -q -l build/controller/synth.log -p "read_liberty -lib $(CELL_LIB); read_slang $< --top controller; \
	  synth -top controller -flatten; \
	  dfflibmap -liberty $(CELL_LIB) $(DONT_USE:%=-dont_use %); \
	  abc -liberty $(CELL_LIB) $(DONT_USE:%=-dont_use %); \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; check -assert; \
	  write_verilog -noattr -noexpr $@"

build/controller/controller.spice: build/controller/controller.v scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $< --top controller --cells $(CELL_SPICE) \
	  --ports "$(CTRL_PORTS)" -o $@

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
test: build
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  code=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
