# camber-tune: build everything from source, then test.
#   make netlists   xschem leaf schematics -> build/xschem/*.spice
#   make cosim      sar_cal for ngspice's d_cosim (Verilator, ngspice vlnggen)
#   make sim        the whole circuit calibrating at typical
#   make test       what CI runs
SHELL      := /bin/bash
PDK        ?= ihp-sg13g2
export PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES     := vco_core vco_tank vco_idac vco_pkdet vco_cmp vco_buf
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists cosim
all: netlists cosim

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder (CI runs with an empty HOME), and runs that
# start together need the in-memory undo store.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*: see build/xschem/$*.log"; exit 1; }

cosim: build/cosim/sar_cosim.so

# The calibration search for ngspice's d_cosim. vlnggen names the library after
# the first *.v file it is given, so the wrapper is copied in as sar_cosim.v
# (Verilator reads it as SystemVerilog). vlnggen exits 0 even when Verilator
# fails: test for the library.
build/cosim/sar_cosim.so: rtl/sar_cosim.sv rtl/sar_cal.sv
	@mkdir -p build/cosim
	rm -rf $@ build/cosim/sar_cosim_obj_dir
	cp rtl/sar_cosim.sv build/cosim/sar_cosim.v
	cd build/cosim && ngspice -b vlnggen -- sar_cosim.v ../../rtl/sar_cal.sv > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen made no $@: see build/cosim/vlnggen.log"; exit 1; }
