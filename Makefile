PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
IVERILOG ?= iverilog
PYTHON   ?= /usr/bin/python3
SIGNOFF  ?= signoff
BUILD    := build

HD        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice

# abc writes its scratch files under TMPDIR
export TMPDIR := /tmp

.PHONY: all clean logic netlists test signoff check reference crossings

all: logic

# LOGIC
LOGIC_PORTS := clk start pd dec d8 d7 d6 d5 d4 d3 d2 d1 d0 smp en gclk \
               code8 code7 code6 code5 code4 code3 code2 code1 code0 done

# Only plain logic cells; no low-power, clock-tree, delay or weak variants.
DONT_USE := -dont_use *lpflow* -dont_use *probe* -dont_use *clkbuf* -dont_use *clkinv* \
            -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal* -dont_use *_0

# The dlclkp instance stays a black box from the liberty file. opt after dfflibmap merges
# the reset inverters that it adds for every flop.
SYNTH := read_liberty -lib $(LIBERTY); \
         read_slang rtl/sar_ctrl.sv; \
         hierarchy -check -top sar_ctrl; \
         synth -flatten -top sar_ctrl; \
         dfflibmap $(DONT_USE) -liberty $(LIBERTY); \
         opt; \
         abc $(DONT_USE) -liberty $(LIBERTY); \
         opt_clean -purge; \
         hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
         splitnets -ports; \
         insbuf -buf sky130_fd_sc_hd__buf_1 A X; \
         opt_clean -purge; \
         hierarchy -top sar_ctrl -purge_lib; \
         check -assert; \
         stat -liberty $(LIBERTY); \
         write_json $(BUILD)/sar_ctrl.json

logic: $(BUILD)/sar_logic.spice $(BUILD)/sar_ctrl_cosim.vvp

$(BUILD)/sar_ctrl.json: rtl/sar_ctrl.sv Makefile | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/sar_ctrl.log -p "$(SYNTH)"

$(BUILD)/sar_logic.spice: $(BUILD)/sar_ctrl.json tools/logic_spice.py
	$(PYTHON) tools/logic_spice.py $< $@ --kit $(KIT_SPICE) --subckt sar_logic \
		--ports "$(LOGIC_PORTS)"

# The same netlist for d_cosim (benches/adc_cosim.cir): Icarus with the kit's functional models,
# each flip-flop switching 1 ns after its clock.
HD_VERILOG := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

$(BUILD)/sar_ctrl_gl.v: $(BUILD)/sar_ctrl.json
	$(YOSYS) -q -p "read_json $<; write_verilog -noattr $@"

$(BUILD)/sar_ctrl_cosim.vvp: rtl/sar_ctrl_cosim.sv $(BUILD)/sar_ctrl_gl.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sar_ctrl_cosim -o $@ $^ $(HD_VERILOG)

CLEAN += $(BUILD)/sar_ctrl.json $(BUILD)/sar_ctrl.log $(BUILD)/sar_logic.spice \
         $(BUILD)/sar_ctrl_gl.v $(BUILD)/sar_ctrl_cosim.vvp

# REFERENCE
# Code 341 and convert's eight codes at each corner at a 2 ns step limit, and one conversion
# with the kit-cell controller, through signoff sim; writes doc/reference_codes.md and
# benches/reference_codes.cir. Rerun after every circuit change.
reference: logic layout
	$(PYTHON) tools/reference.py run --jobs 2

# TRANSITIONS
# The inputs at which 32 turns 33, 127 turns 128, 255 turns 256 and 480 turns 481, by
# bisection to 1/16 LSB at typical: on the transistors (the convert deck through signoff sim,
# one conversion a step, TRANSITION_JOBS at once, 2 or 4) and on the model with the model
# bench's parameters at the same corner. Writes doc/transitions.md, the data in
# build/transitions/. About 24 conversions, outside CI; exits non-zero on a miss.
# TRANSITION_ARGS passes more options (tools/transitions.py --help).
TRANSITION_JOBS ?= 2

.PHONY: transitions
transitions: logic netlists layout
	$(PYTHON) tools/transitions.py --jobs $(TRANSITION_JOBS) $(TRANSITION_ARGS)

# GENERATED NETLISTS
# The DAC and the comparator's trim array are typed out by scripts; the committed text must match.
# Every kit cell in a netlist or deck is simulated from its extracted layout.
netlists: logic $(BUILD)/caudal_sar_split.spice
	$(PYTHON) tools/gen_dac.py --check
	$(PYTHON) tools/gen_cmp_trim.py spice/sar_cmp.spice --check
	$(PYTHON) tools/kit_cells.py signoff/caudal_sar.toml spice/*.spice benches/*.sp benches/*.cir \
		$(BUILD)/sar_logic.spice

# The power deck's copy of the top level, each block on its own supply branch.
$(BUILD)/caudal_sar_split.spice: spice/caudal_sar.spice tools/split_supplies.py | $(BUILD)
	$(PYTHON) tools/split_supplies.py $< $@

CLEAN += $(BUILD)/caudal_sar_split.spice

# TESTS
test: logic netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# SIGN-OFF
# Every configuration in signoff/, whole and at once, the longest first, each run even when
# another fails (tools/signoff_all.sh). The verdict is the last line of each run's log.
signoff: logic netlists layout
	@echo "Open items (signoff/pending):"; cat signoff/pending; echo
	tools/signoff_all.sh

check: test signoff

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# The record is doc/crossings.md, failures too.
crossings: logic netlists layout
	$(PYTHON) tools/crossings.py --jobs 4

# LAYOUT
# The drawn blocks: sar_core by Magic from its netlist (sizes read at run time), the switch and
# the DAC by coordinates. The GDS files are build output.
MAGIC     ?= magic
KLAYOUT_PY ?= $(PYTHON_EXE)
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS  := $(BUILD)/layout/sar_core.gds
SWITCH_GDS := $(BUILD)/layout/sar_switch.gds
DAC_GDS   := $(BUILD)/layout/sar_dac.gds

.PHONY: layout
layout: $(CORE_GDS) $(SWITCH_GDS) $(DAC_GDS)

# Each drawn block from its own script, which prints "NAME: " with its size when it is done.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout; rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1 \
		|| { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@grep -q "^$*: " $(BUILD)/layout/$*.log || { tail -20 $(BUILD)/layout/$*.log; exit 1; }

$(CORE_GDS): spice/sar_core.spice spice/sar_cmp.spice spice/sar_bias.spice

# The plots in doc/ are committed: make doc/NAME_layout.png after a layout change.
doc/sar_core_layout.png: $(CORE_GDS) layout/plot_layout.py
	$(KLAYOUT_PY) layout/plot_layout.py $< $@ 700

doc/sar_switch_layout.png: $(SWITCH_GDS) layout/plot_layout.py
	$(KLAYOUT_PY) layout/plot_layout.py $< $@ 300

doc/sar_dac_layout.png: $(DAC_GDS) layout/plot_layout.py
	$(KLAYOUT_PY) layout/plot_layout.py $< $@ 500

CLEAN += $(CORE_GDS) $(SWITCH_GDS) $(DAC_GDS) $(BUILD)/layout/*.log

# PLOTS
# Datasheet plots in doc/ and their sources in doc/plots.md, outside CI: the trim sweep at
# typical through signoff sim (about 6 minutes on one core), and the model's transfer, DNL,
# spectrum and power split by block from the data of `make linearity`, which runs first and is
# not remade here. TRIM_RUN=folder with TREE=commit plots an earlier trim sweep instead.
.PHONY: plots
plots: layout doc/sar_core_layout.png
	@test -f $(LINEARITY)/dnl_typical.csv || { echo "plots: run make linearity first"; exit 1; }
	$(PYTHON) tools/plots.py --linearity $(LINEARITY) \
		$(if $(TRIM_RUN),--trim-run $(TRIM_RUN) --tree $(TREE))

# LOGIC VERIFICATION AND FLOW
# The controller's Icarus benches (reset test and self-checking bench around the model), and
# the stock OpenROAD flow in build/flow with its routing violations and corner slacks; both
# are the logic and flow benches of signoff/caudal_sar.toml. The PNG in doc/ is committed:
# make doc/sar_ctrl_layout.png after a flow change.
OPENROAD  ?= openroad
FLOW_GDS  := $(BUILD)/flow/results/sky130hd/sar_ctrl/base/6_final.gds

.PHONY: logic-bench flow
logic-bench: logic
	$(PYTHON) tools/logic_bench.py

flow:
	$(OPENROAD) -exit -no_init -threads 1 flow/sar_ctrl.tcl
	$(PYTHON) tools/flow_report.py $(BUILD)/flow

$(FLOW_GDS): rtl/sar_ctrl.sv flow/config.mk flow/sar_ctrl.sdc flow/sar_ctrl.tcl
	$(OPENROAD) -exit -no_init -threads 1 flow/sar_ctrl.tcl

doc/sar_ctrl_layout.png: $(FLOW_GDS) layout/plot_layout.py
	$(KLAYOUT_PY) layout/plot_layout.py $< $@ 500

# MODEL
# The real-number model's benches compiled with the controller and the kit's cell models (the
# model and convert benches compile their own copies in each run). linearity runs the model
# bench at each corner for its block parameters (about 3 CPU-minutes a corner), then a ramp of
# at least 16 hits a code; it writes doc/model_linearity.md and the curves' data in
# build/linearity/, outside CI.
MODEL_SOURCES := model/caudal_sar.sv rtl/sar_ctrl.sv
MODEL_BENCHES := $(BUILD)/model/dc_tb.vvp $(BUILD)/model/record_tb.vvp $(BUILD)/model/ramp_tb.vvp
LINEARITY     := $(BUILD)/linearity

.PHONY: model linearity
model: $(MODEL_BENCHES)

$(BUILD)/model/%.vvp: model/%.sv $(MODEL_SOURCES)
	@mkdir -p $(BUILD)/model
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s $* -o $@ $< $(MODEL_SOURCES) $(HD_VERILOG)

linearity: model layout
	@for corner in typical slow fast; do \
		rm -rf $(LINEARITY)/$$corner; \
		$(SIGNOFF) sim signoff/caudal_sar.toml model --corner $$corner --samples 0 -j 1 \
			--out $(LINEARITY)/$$corner || exit 1; \
	done
	$(PYTHON) tools/linearity.py --runs $(LINEARITY) --doc doc/model_linearity.md

CLEAN += $(MODEL_BENCHES)

# COMMON
$(BUILD):
	mkdir -p $@

clean:
	rm -f $(CLEAN)
