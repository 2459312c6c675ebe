PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := comparator phase_detector charge_pump sample_switch cdac
PYTHON ?= python3

.PHONY: all netlist cosim test clean convert crossings layout kit_rules flow plots requirements

all: netlist cosim synth layout

# Python packages
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build
	touch $@

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@

LAYOUT_CELLS := charge_pump phase_detector comparator
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -f $@ || { tail build/layout/$*.log; exit 1; }

# LU.b and wide-metal spacing checks
kit_rules: requirements build/layout/core.gds
	$(PYTHON) -m argot.kit_rules build/layout/core.gds --cell core

# committed datasheet picture
doc/core_layout.png: build/layout/core.gds layout/png.py
	$(PYTHON) layout/png.py build/layout/core.gds $@ 600 780

xschem/cdac.sch: xschem/cdac.py
	$(PYTHON) xschem/cdac.py > $@

# vlnggen names its library after the first .v source and exits 0 on failure;
# without ARGOT_STDCELL the clock gates are behavioural
COSIM_SOURCES := rtl/argot_ctrl.sv rtl/argot_ctrl_cosim.sv
COSIM_OUTPUTS := digital_outputs analog_outputs

cosim: build/cosim/argot_ctrl_cosim.so

build/cosim/argot_ctrl_cosim.so: $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/argot_ctrl_cosim.sv build/cosim/argot_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module argot_ctrl_cosim \
		../../rtl/argot_ctrl.sv argot_ctrl_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }
	@test "$$(grep -o '[a-z_]*_outputs' build/cosim/argot_ctrl_cosim_obj_dir/outputs.h | xargs)" = "$(COSIM_OUTPUTS)" \
		|| { echo "d_cosim output order is not $(COSIM_OUTPUTS)"; rm -f $@; exit 1; }

STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# kit clock gates via ARGOT_STDCELL
SYNTH_SCRIPT = read_liberty -lib $(STDCELL_LIB); \
	read_slang -D ARGOT_STDCELL rtl/argot_ctrl.sv --top argot_ctrl; \
	synth -flatten -top argot_ctrl; \
	dfflibmap -liberty $(STDCELL_LIB); \
	abc -liberty $(STDCELL_LIB); \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean -purge; \
	check -assert; \
	stat -liberty $(STDCELL_LIB); \
	write_verilog -noattr -noexpr build/synth/argot_ctrl.tmp.v

.PHONY: synth

synth: build/synth/argot_ctrl.v

build/synth/argot_ctrl.v: rtl/argot_ctrl.sv
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p '$(SYNTH_SCRIPT)'
	mv build/synth/argot_ctrl.tmp.v $@

FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= 2

# flow outputs that argot reads
FLOW_RUN := ihp-sg13g2/argot_ctrl/base
FLOW_OUTPUTS := $(addprefix build/flow/results/$(FLOW_RUN)/,6_final.v 6_final.spef) \
	build/flow/logs/$(FLOW_RUN)/5_2_route.log \
	$(addprefix build/flow/reports/$(FLOW_RUN)/,5_route_drc.rpt 6_corner_slack.rpt)
FLOW_SOURCES := rtl/argot_ctrl.sv $(wildcard flow/*)

# stock flow from a clean folder; a failed run leaves no outputs, so make starts it again
$(FLOW_OUTPUTS) &: $(FLOW_SOURCES)
	rm -rf build/flow
	mkdir -p build/flow
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/build/flow FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(NUM_CORES) finish \
		> build/flow/flow.log 2>&1 || { tail -40 build/flow/flow.log; rm -f $(FLOW_OUTPUTS); exit 1; }
	@for output in $(FLOW_OUTPUTS); do test -f $$output || { echo "the flow wrote no $$output"; rm -f $(FLOW_OUTPUTS); exit 1; }; done

# forced flow rerun
flow:
	rm -f $(FLOW_OUTPUTS)
	$(MAKE) $(FLOW_OUTPUTS)

# datasheet plots
plots: requirements
	$(PYTHON) -m argot.plots build/signoff/argot --output doc

test: requirements all $(FLOW_OUTPUTS)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# nominal converter alone
convert: requirements all $(FLOW_OUTPUTS)
	signoff sim signoff/argot.toml adc_dc --corner tt --samples 0
	@grep -E '^(point|code_error_lsb|power_uw)' build/signoff/argot.sim.adc_dc/spec/adc_dc/tt/command.log

# crossing runs outside CI
CROSSING_BENCHES := pump dac oc hold adc_dc
CROSSING_CORNERS := ss_hv_cold ff_lv_hot

crossings: requirements all $(FLOW_OUTPUTS)
	@rm -rf build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		mkdir -p build/crossings/$$bench.$$corner; \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
			> build/crossings/$$bench.$$corner/sim.log 2>&1 || { cat build/crossings/$$bench.$$corner/sim.log; exit 1; }; \
		cp build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner/*.log build/crossings/$$bench.$$corner/; \
	done; done
