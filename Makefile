# skimpass build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELLS := scin lshv preamp oos strongarm bias pwmdrv refinv reffilt refbuf
CORE_CELLS := scin preamp oos strongarm
REFERENCE_CELLS := pwmdrv refinv reffilt refbuf
NETLISTS := $(CELLS:%=build/cells/%.spice) build/core/core.spice build/reference/reference.spice
LAYOUT_CELLS := core reference bias lshv
NO_RESISTOR_CELLS := lshv
RTL := rtl/skimpass_pwm.sv rtl/skimpass_phase.sv rtl/skimpass_seq.sv rtl/skimpass_ctrl.sv

.PHONY: all build netlist rtl proof test pytest plots sheet clean crossings flow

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

# Assemble the reference's schematic the same way
build/reference/reference.spice: $(REFERENCE_CELLS:%=build/cells/%.spice) spice/reference.spice
	@mkdir -p build/reference
	cat $^ > $@

# Draw each analog cell in Magic, then mark its resistor bodies for LVS
.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@rm -rf build/layout/magic_$* && mkdir -p build/layout
	LAYOUT_OUT=build/layout/magic_$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
		> build/layout/$*.log 2>&1 </dev/null
	@grep -q '^$* box' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(if $(filter $*,$(NO_RESISTOR_CELLS)),--no-resistors) \
		build/layout/magic_$*/$*.gds $@

# Compile the controller for ngspice d_cosim
build/rtl/ctrl_cosim.vvp: benches/cosim/ctrl_cosim.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/cosim/ctrl_cosim.sv $(RTL) \
		$(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v 2> build/rtl/iverilog.log \
		|| { cat build/rtl/iverilog.log; exit 1; }

# Take the controller through the stock flow to its routed design, afresh whenever an input changes
FLOW_FILES := flow/config.mk flow/skimpass_ctrl.sdc flow/make_tracks.tcl flow/fastroute.tcl \
	flow/post_cts.tcl flow/run.sh
FLOW_RESULT := build/flow/results/ihp-sg13g2/skimpass_ctrl/base/6_final.spef

flow: $(FLOW_RESULT)

$(FLOW_RESULT): $(FLOW_FILES) $(RTL)
	rm -rf build/flow
	flow/run.sh build/flow

# Run the proof capture at the typical corner and show its stored and ideal bits
proof: build
	signoff sim signoff/skimpass.toml proof --corner tt --out build/proof
	@grep -v '^proof: 5 runs' build/proof/spec/proof/tt/command.log

pytest:
	python3 -m pytest -q tests

# Everything that CI runs: the builds and the tests, then every sign-off side by side. The drawn
# cells' sign-offs start at once, beside the flow, and the whole circuit's as soon as the flow is done.
SIGNOFF_CONFIGS := core reference lshv skimpass
SIGNOFF_CORES_core := 3
SIGNOFF_CORES_reference := 3
SIGNOFF_CORES_lshv := 2
SIGNOFF_CORES_skimpass := 8
.PHONY: $(SIGNOFF_CONFIGS:%=signoff-%)

test:
	$(MAKE) -j4 build layout pytest
	$(MAKE) -k -j5 $(SIGNOFF_CONFIGS:%=signoff-%)

signoff-skimpass: $(FLOW_RESULT)

# Sign off one configuration, its log printed whole when it ends
$(SIGNOFF_CONFIGS:%=signoff-%): signoff-%:
	@mkdir -p build/logs
	@echo "signoff run -j $(SIGNOFF_CORES_$*) signoff/$*.toml"
	@start=$$(date +%s); \
		signoff run -j $(SIGNOFF_CORES_$*) signoff/$*.toml > build/logs/signoff-$*.log 2>&1; \
		status=$$?; cat build/logs/signoff-$*.log; \
		echo "signoff/$*.toml took $$(( $$(date +%s) - start )) s"; exit $$status

# Draw the sheet of the drawn cells and the core alone for the documents
sheet: layout
	$(PYTHON_EXE) layout/sheet.py doc/cells_layout.png $(LAYOUT_CELLS:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/sheet.py doc/core_layout.png build/layout/core.gds

# Redraw the document plots from the last sign-off run
plots:
	python3 tools/plots.py build/signoff/skimpass/spec

# Run each block's shortest bench once at each crossing, the crossings side by side
CROSSINGS := ss_cold_bcs ff_hot_low ss_hot_low ff_cold_high
CROSSING_BENCHES := startup stability step ripple pwmdrv reflevel overdrive levels decision proof
.PHONY: $(CROSSINGS:%=crossing-%)

crossings: build layout
	@mkdir -p build/crossings
	$(MAKE) -k -j4 $(CROSSINGS:%=crossing-%)

$(CROSSINGS:%=crossing-%): crossing-%:
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $*"; \
		signoff sim crossings/crossings.toml $$bench --corner $* \
			--out build/crossings/$$bench/$* > build/crossings/$$bench-$*.log 2>&1 || status=1; \
		grep -E "^row |^$$bench $*:" build/crossings/$$bench-$*.log \
			|| tail -5 build/crossings/$$bench-$*.log; \
	done; \
	exit $$status

clean:
	rm -rf build
