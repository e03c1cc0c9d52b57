# skimpass build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELLS := scin lshv preamp oos strongarm bias refinv reffilt refbuf
CORE_CELLS := scin preamp oos strongarm
NETLISTS := $(CELLS:%=build/cells/%.spice) build/core/core.spice
RTL := rtl/skimpass_pwm.sv rtl/skimpass_phase.sv rtl/skimpass_seq.sv rtl/skimpass_ctrl.sv

.PHONY: all build netlist rtl proof test pytest plots clean

all: proof

build: netlist rtl

netlist: $(NETLISTS)

rtl: build/rtl/ctrl_cosim.vvp

# Netlist one leaf cell as a subcircuit
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Assemble the core's schematic from its leaf netlists and its subcircuit
build/core/core.spice: $(CORE_CELLS:%=build/cells/%.spice) spice/core.spice
	@mkdir -p build/core
	cat $^ > $@

# Compile the controller for ngspice d_cosim
build/rtl/ctrl_cosim.vvp: benches/cosim/ctrl_cosim.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/cosim/ctrl_cosim.sv $(RTL) \
		$(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v 2> build/rtl/iverilog.log \
		|| { cat build/rtl/iverilog.log; exit 1; }

# Run the proof capture at the typical corner and show its stored and ideal bits
proof: build
	signoff sim signoff/skimpass.toml proof --corner tt --out build/proof
	@grep -v '^proof: 5 runs' build/proof/spec/proof/tt/command.log

pytest:
	python3 -m pytest -q tests

# Everything that CI runs
test: build pytest
	signoff run signoff/skimpass.toml

# Redraw the document plots from the last sign-off run
plots:
	python3 tools/plots.py build/signoff/skimpass/spec

clean:
	rm -rf build
