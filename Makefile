# camber-tune: build everything from source, then test.
#   make netlists   xschem leaf schematics -> build/xschem/*.spice
#   make cosim      sar_cal for ngspice's d_cosim (Verilator, ngspice vlnggen)
#   make sim        the whole circuit calibrating at typical
#   make test       what CI runs
#   make crossings  the crossings, once, outside CI (docs/crossings.md)
#   make datasheet  the datasheet's curves from the last `make test`
SHELL      := /bin/bash
override PDK := ihp-sg13g2
export PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES     := vco_core vco_tank vco_idac vco_pkdet vco_cmp vco_buf
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists cosim sim test unit review signoff extracted \
        crossings crossings-extremes crossings-mismatch crossings-coil crossings-noise \
        model-params model-records logic flow layout-png datasheet
all: netlists cosim extracted

SIGNOFF    := signoff
CONFIG     := signoff/vco.toml

netlists: $(NETLISTS) build/gen/vco_idac.sch

# The DAC's schematic is typed out by its generator; signoff's rebuilt check
# compares the committed one with this fresh copy.
build/gen/vco_idac.sch: xschem/gen/idac.tcl
	@mkdir -p build/gen
	tclsh $< $@

# Drawn blocks (layout/layout.mk), and their extracted netlists with the
# parallel fingers merged, which every bench simulates in place of Magic's
# one device a finger (about six times faster, same capacitance). Resistors
# in parallel become one with m, and the interior segments of a series chain
# one device with their inner nodes' capacitance moved to its ends (0.16 % of
# a bias chain's resistance dropped at the joints, about 13 % faster again).
include layout/layout.mk
EXTRACTED  := $(DRAWN_BLOCKS:%=build/extracted/%_merged.spice)
extracted: $(EXTRACTED)

build/extracted/%_merged.spice: build/layout/%.mag build/xschem/%.spice layout/merge_fingers.tcl
	$(SIGNOFF) extract layout/extract.toml $* > build/layout/$*.extract.log 2>&1 || { echo "signoff extract failed for $*: see build/layout/$*.extract.log"; exit 1; }
	tclsh layout/merge_fingers.tcl build/extracted/$*.spice $@

# xschem needs a ~/.xschem folder (CI runs with an empty HOME), and runs that
# start together need the in-memory undo store.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$$HOME/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*: see build/xschem/$*.log"; exit 1; }

cosim: build/cosim/sar_cosim.so build/cosim/bracket_cosim.so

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

# The cal_bracket bench's wrapper: sar_cal and the bench's own hold of the
# code after the search, in one library (two Verilator libraries in one
# ngspice run crash it).
build/cosim/bracket_cosim.so: benches/bracket_cosim.sv rtl/sar_cal.sv
	@mkdir -p build/cosim
	rm -rf $@ build/cosim/bracket_cosim_obj_dir
	cp benches/bracket_cosim.sv build/cosim/bracket_cosim.v
	cd build/cosim && ngspice -b vlnggen -- bracket_cosim.v ../../rtl/sar_cal.sv > vlnggen_bracket.log 2>&1
	@test -s $@ || { echo "vlnggen made no $@: see build/cosim/vlnggen_bracket.log"; exit 1; }

# The whole circuit calibrating at typical: amplitude, frequency, LO swing, power.
# The search's own lines (code, cmp and vthr - vdet at each clock edge) are in
# the run's post.log, which signoff does not print.
SIM_DIR    := build/sim
sim: netlists cosim extracted
	$(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 0 --out $(SIM_DIR)
	@echo "== the search at each clock edge ($(SIM_DIR)/spec/cal/tt/post.log)"
	@grep '^edge ' $(SIM_DIR)/spec/cal/tt/post.log || { echo "make sim: no search lines in $(SIM_DIR)/spec/cal/tt/post.log"; exit 1; }

# What CI runs: the extractors' tests, then the whole sign-off with the design
# review's own benches. The macro's verdict is the one that counts: only
# SIGNOFF PASS is signed off.
test: netlists cosim extracted
	$(MAKE) unit
	$(MAKE) signoff WITH_REVIEW=1

unit:
	tclsh tests/all.tcl

# The design review's benches (docs/review.md), each at the corners its finding
# names, run side by side, each in its own folder and timed (B5). A bench that
# fails to run fails the target.
REVIEW_RUNS := \
	"pkdet_level --corner tt --at temp=-40,27,125" \
	"pkdet_level --corner ss_cold" \
	"cmp_sweep --corner tt,ss_hot,ss_cold,ff_cold" \
	"idac_dc --corner tt" \
	"idac_dc --corner ss_cold" \
	"idac_step --corner tt,ss_hot,ss_cold,ff_cold" \
	"buf_lo --corner tt" \
	"buf_lo --corner ss_cold" \
	"bias_op --corner ss_cold" \
	"tank_noise --corner tt" \
	"noise_shares --corner tt,ff_cold --schematic" \
	"noise_shares --corner ff_cold --at vdd=1.32 --at temp=125 --schematic" \
	"sar_smoke --corner tt" \
	"power_budget --corner tt --at vtune=0.9494 --at trim_code=2 --at code=16"

# REVIEW_JOBS benches run at once, each with REVIEW_FLAGS (say -j 1).
REVIEW_JOBS  ?= 12
REVIEW_FLAGS ?=
review: netlists cosim extracted
	@rm -rf build/review; mkdir -p build/review; \
	pids=""; n=0; \
	for run in $(REVIEW_RUNS); do \
	    n=$$((n + 1)); \
	    while [ $$(jobs -rp | wc -l) -ge $(REVIEW_JOBS) ]; do sleep 1; done; \
	    ( start=$$(date +%s); \
	      $(SIGNOFF) sim $(CONFIG) $$run $(REVIEW_FLAGS) --out build/review/$$n > build/review/$$n.log 2>&1; rc=$$?; \
	      echo "time: $$run: $$(( $$(date +%s) - start )) s" >> build/review/$$n.log; exit $$rc ) & \
	    pids="$$pids $$!"; \
	done; \
	status=0; n=0; \
	for pid in $$pids; do \
	    n=$$((n + 1)); \
	    wait $$pid; rc=$$?; \
	    echo "== review $$n"; cat build/review/$$n.log; \
	    [ $$rc -eq 0 ] || { echo "review bench failed: see build/review/$$n.log"; status=1; }; \
	done; \
	exit $$status

# The macro's planted faults run two simulations at a time, so the drawn
# blocks' configurations (and with WITH_REVIEW=1 the design review's benches)
# start once the macro's run has reached its faults, or has ended. They run at
# a lower priority and one simulation each at a time, three review benches at
# once, so that they fill the idle cores without slowing the faults and
# without nearing signoff's 10-minute limit on a run. Their logs print after
# the macro's verdict.
MACRO      := $(basename $(notdir $(CONFIG)))
signoff: netlists cosim extracted
	@rm -rf build/blocks; mkdir -p build/blocks; status=0; \
	$(SIGNOFF) run $(CONFIG) & macro=$$!; \
	while kill -0 $$macro 2>/dev/null && [ ! -d build/signoff/$(MACRO)/faults ]; do sleep 5; done; \
	pids=""; \
	for name in $(DRAWN_BLOCKS); do \
	    nice -n 10 $(SIGNOFF) run -j 1 signoff/$$name.toml > build/blocks/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	if [ -n "$(WITH_REVIEW)" ]; then nice -n 10 make --no-print-directory review REVIEW_JOBS=3 REVIEW_FLAGS='-j 1' > build/blocks/review.log 2>&1 & review=$$!; fi; \
	wait $$macro || status=1; \
	sh tests/bench_times.sh build/signoff/$(MACRO); \
	set -- $(DRAWN_BLOCKS); \
	for pid in $$pids; do \
	    wait $$pid || status=1; \
	    cat build/blocks/$$1.log; \
	    sh tests/bench_times.sh build/signoff/$$1; \
	    shift; \
	done; \
	if [ -n "$(WITH_REVIEW)" ]; then \
	    wait $$review || status=1; \
	    cat build/blocks/review.log; \
	fi; \
	exit $$status

# The crossings: each block's shortest bench and the cal bench at the supply,
# temperature and passive extremes apart from the sign-off corners; the cal
# bench's 20 mismatch samples at ss_hot and ff_cold; the tune bench at ss_cold
# with 50 fF a side of coil capacitance; the noise bench at every pairing of
# the supply and temperature ends. Outside CI: `make -j4 crossings` runs the
# four side by side, about an hour on 8 cores.
CROSSINGS  := signoff/crossings.toml
CROSS_AT   := ss_lowv_cold,ff_lowv_hot,ss_bcs_passives,ff_wcs_passives,tt_highv_hot
CROSS_BENCHES := startup tank_noise idac_dc pkdet_level cmp_sweep buf_lo cal

crossings: crossings-extremes crossings-mismatch crossings-coil crossings-noise

crossings-extremes: netlists cosim extracted
	$(SIGNOFF) sim $(CROSSINGS) $(CROSS_BENCHES) --corner $(CROSS_AT) --out build/crossings/extremes

crossings-mismatch: netlists cosim extracted
	$(SIGNOFF) sim $(CONFIG) cal --corner ss_hot,ff_cold --samples 20 --out build/crossings/mismatch

crossings-coil: netlists cosim extracted
	$(SIGNOFF) sim $(CROSSINGS) tune --corner ss_cold --at coil_c=50f --out build/crossings/coil

# The noise row at every pairing of 1.08 and 1.32 V with -40 and 125 C, for
# typical, slow and fast devices, each with its corner's passives
crossings-noise: netlists cosim extracted
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,ss_cold,ff_cold --at vdd=1.08,1.32 --at temp=-40,125 --out build/crossings/noise

# The model's parameters at tt, which the logic's bench reads: written by the
# model bench from its block runs (its first line says so).
model-params: netlists extracted
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_params
	cp build/model_params/spec/model/tt/params.txt model/params_tt.txt

# The model's records too long for CI (frequency at every trim code, the
# calibrated swing's drift across both bands), each checked against one
# transistor run; the datasheet quotes them.
# The run leaves model_freq unmeasured (signoff sim then exits 1), so the
# records' own last line is tested instead.
model-records: netlists extracted
	-MODEL_RECORDS=1 $(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_records
	@grep -q '^calibrated_code = ' build/model_records/spec/model/tt/command.log || \
	    { echo "the model's records did not finish: see build/model_records/spec/model/tt/command.log"; exit 1; }
	grep '^# ' build/model_records/spec/model/tt/command.log

# The logic's bench, reset test and flow alone
logic:
	$(SIGNOFF) sim $(CONFIG) sar_tb sar_reset --corner tt --out build/logic

flow:
	$(SIGNOFF) sim $(CONFIG) sar_flow --corner tt --out build/flow_run

# Layout pictures of the drawn blocks and of the routed sar_cal
SAR_GDS    := build/flow/orfs/results/ihp-sg13g2/sar_cal/base/6_final.gds
layout-png: layout
	@mkdir -p build/plots
	for block in $(DRAWN_BLOCKS); do \
	    $(MAKE) layout-rules-$$block > build/plots/$$block.rules.log || exit 1; \
	    $(PYTHON_EXE) docs/plots/layout_png.py build/layout/rules/$$block.gds build/plots/raw_$$block.png || exit 1; \
	    gnuplot -e "raw='build/plots/raw_$$block.png'; out='docs/$${block}_layout.png'; caption='$$block, drawn by layout/$$block.tcl; picture generated by docs/plots/layout_png.py and layout.gp'" docs/plots/layout.gp || exit 1; \
	done
	tclsh flow/sar_flow.tcl > build/plots/sar_flow.log
	$(PYTHON_EXE) docs/plots/layout_png.py $(SAR_GDS) build/plots/raw_sar_cal.png
	gnuplot -e "raw='build/plots/raw_sar_cal.png'; out='docs/sar_cal_layout.png'; caption='sar_cal, routed by flow/sar_flow.tcl; picture generated by docs/plots/layout_png.py and layout.gp'" docs/plots/layout.gp

# The datasheet's curves, from the sign-off and review runs of `make test`
datasheet:
	tclsh docs/plots/plots.tcl build/signoff/vco/spec build/review "$(or $(RUN),make test in this work tree)"
