PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := comparator phase_detector charge_pump sample_switch cdac
PYTHON ?= python3

.PHONY: all netlist cosim test clean convert

all: netlist cosim synth

netlist: $(CELLS:%=build/netlist/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@

xschem/cdac.sch: xschem/cdac.py
	$(PYTHON) xschem/cdac.py > $@

# vlnggen names its library after the first .v source and exits 0 on failure;
# ARGOT_STDCELL is left undefined here, so the clock gates are behavioural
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

# ARGOT_STDCELL maps the clock gates onto the kit's sg13g2_lgcp_1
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

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

convert: all
	signoff sim signoff/argot.toml adc_dc --corner tt
	@grep '^point' build/signoff/argot.sim.adc_dc/spec/adc_dc/tt/post.log
