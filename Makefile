# cictherm: build, benches and tests (tools from PATH, the kit from $PDK_ROOT/ihp-sg13g2).

PYTHON   ?= python3
PYTHON_EXE ?= $(PYTHON)
NGSPICE  ?= ngspice
VLNGGEN  ?= $(shell dirname $$(readlink -f $$(command -v $(NGSPICE))))/../share/ngspice/scripts/vlnggen
BUILD    := build
RTL      := rtl/cictherm_sar.sv
CONFIGS  := $(sort $(wildcard signoff/*.toml))
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

COSIM_SO := $(BUILD)/cosim/cictherm_sar_cosim.so
LOGIC_TB := $(BUILD)/tb/logic/tb
TRIM_TB  := $(BUILD)/tb/trim/tb
TRIM_RTL := rtl/cictherm_trim.sv
RESET_TB := $(BUILD)/tb/reset.vvp

.PHONY: setup tools all cosim logic reset cdac-check logic-run reset-run pytest signoff pending test demo crossings ramp precision clean

all: tools cosim logic reset cdac-check layout

# ---- front-end layout: GDS (not committed) and its picture in doc/ ----
.PHONY: layout
layout:
	mkdir -p $(BUILD)/layout doc
	KLAYOUT_PATH=$${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/klayout \
	  $(PYTHON_EXE) layout/cictherm_fe.py \
	  $(BUILD)/layout/cictherm_fe.gds doc/cictherm_fe_layout.png

# ---- set-up: the Python packages that the project imports; the EDA tools must be on PATH ----
setup: $(BUILD)/.setup
$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

tools:
	@for t in $(NGSPICE) verilator iverilog vvp signoff openroad sta yosys; do \
	  command -v $$t >/dev/null 2>&1 || { echo "missing tool: $$t (needed on PATH)"; exit 1; }; done
	@test -f $(VLNGGEN) || { echo "missing ngspice's vlnggen script at $(VLNGGEN)"; exit 1; }
	@test -d "$${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2" || { echo "missing the kit: no ihp-sg13g2 under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@test -f "$${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2/config.mk" || { echo "missing the stock flow: no platform ihp-sg13g2 under FLOW_HOME=$$FLOW_HOME"; exit 1; }

# ---- the logic inside ngspice: d_cosim library built by ngspice's vlnggen ----
cosim: $(COSIM_SO)
$(COSIM_SO): rtl/cictherm_sar_cosim.v $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && $(NGSPICE) -b -q $(VLNGGEN) -- ../../rtl/cictherm_sar_cosim.v ../../$(RTL) > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	test -f $@ || { tail -30 $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# ---- logic benches ----
logic: $(LOGIC_TB) $(TRIM_TB)
$(LOGIC_TB): tb/tb_cictherm_sar.sv $(RTL)
	mkdir -p $(BUILD)/tb
	verilator --binary --timing -Wno-fatal -O1 --top-module tb_cictherm_sar \
	  -Mdir $(BUILD)/tb/logic -o tb tb/tb_cictherm_sar.sv $(RTL) > $(BUILD)/tb/logic.build.log 2>&1 \
	  || { tail -30 $(BUILD)/tb/logic.build.log; exit 1; }
$(TRIM_TB): tb/tb_cictherm_trim.sv $(TRIM_RTL) $(RTL)
	mkdir -p $(BUILD)/tb
	verilator --binary --timing -Wno-fatal -O1 --top-module tb_cictherm_trim \
	  -Mdir $(BUILD)/tb/trim -o tb tb/tb_cictherm_trim.sv $(TRIM_RTL) $(RTL) > $(BUILD)/tb/trim.build.log 2>&1 \
	  || { tail -30 $(BUILD)/tb/trim.build.log; exit 1; }

reset: $(RESET_TB)
$(RESET_TB): tb/reset_cictherm.sv $(RTL) $(TRIM_RTL)
	mkdir -p $(BUILD)/tb
	iverilog -g2012 -o $@ tb/reset_cictherm.sv $(RTL) $(TRIM_RTL)

# The sign-off's command benches: each prints its figure as its last line.
# logic-run: both benches, one failures line (a bench that prints none counts one).
logic-run: $(LOGIC_TB) $(TRIM_TB)
	@{ $(LOGIC_TB); $(TRIM_TB); } | awk '/^- /{next} /^failures = /{n += $$3; seen++; next} {print} \
	  END{if (seen != 2) {print "a logic bench printed no failures line"; n += 2 - seen} print "failures = " n}'

reset-run: $(RESET_TB)
	@vvp -n $(RESET_TB) | grep -v 'finish called'

# ---- the DAC netlist is generated: check that the committed file is the generator's ----
cdac-check:
	$(PYTHON) circuits/gen_cdac.py -o $(BUILD)/cictherm_cdac.spice
	cmp $(BUILD)/cictherm_cdac.spice circuits/cictherm_cdac.spice \
	  || { echo "circuits/cictherm_cdac.spice differs from its generator's output"; exit 1; }

# ---- tests ----
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (figures not yet met, parts not yet built)"; cat signoff/pending

# the configurations side by side (each in its own folder); the logs in order once all end
test: setup all pytest
	@$(MAKE) --no-print-directory pending
	@for c in $(CONFIGS); do \
	  n=$(BUILD)/signoff.$$(basename $$c .toml); \
	  rm -f $$n.rc; ( signoff run $$c > $$n.log 2>&1; echo $$? > $$n.rc ) & \
	done; wait; status=0; for c in $(CONFIGS); do \
	  n=$(BUILD)/signoff.$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat $$n.log; \
	  [ "$$(cat $$n.rc)" = 0 ] || status=1; \
	done; exit $$status

# ---- one conversion at typical: code, temperature estimate, t_valid, analog current ----
demo: setup all
	$(PYTHON) benches/demo.py

# ---- outside CI: each block's shortest bench at the crossings (cictherm crossings, in doc/) ----
XCONFIG  := signoff/crossings/cictherm_crossings.toml
XCORNERS := ss_cold,ss_cold_hi,ff_hot,ff_hot_lo,sf_cold,sf_hot,fs_cold,fs_hot,ff_wcs,ss_bcs
XBENCHES := startup fe cdac vcmstab comp
crossings: all
	signoff sim $(XCONFIG) $(XBENCHES) --corner $(XCORNERS) --out $(BUILD)/crossings \
	  > $(BUILD)/crossings.log 2>&1; rc=$$?; grep -E '^row |^Not a sign-off' $(BUILD)/crossings.log; exit $$rc

# ---- outside CI: one whole-circuit run with en high on a 200 us supply ramp (R18) ----
ramp: all
	signoff sim signoff/crossings/cictherm_crossings.toml ramp --corner tt \
	  --out $(BUILD)/ramp > $(BUILD)/ramp.log 2>&1; rc=$$?; grep -E '^ramp |^row ' $(BUILD)/ramp.log; exit $$rc

# ---- outside CI: one whole precision enable at typical, 18 conversions (about 80 CPU minutes) ----
precision: all
	signoff sim $(XCONFIG) precision --corner tt --out $(BUILD)/precision \
	  > $(BUILD)/precision.log 2>&1; rc=$$?; grep -E '^precision |^row ' $(BUILD)/precision.log; \
	  cat $(BUILD)/precision/spec/precision/*/post.log 2>/dev/null; exit $$rc

# ---- the logic through the kit's stock OpenROAD flow (flow/, works in build/flow) ----
.PHONY: flow flow-run
FLOW_SRC := rtl/cictherm_logic.sv rtl/cictherm_sar.sv rtl/cictherm_trim.sv flow/config.mk \
            flow/cictherm_logic.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/fill.tcl flow/run.sh
flow: $(BUILD)/flow/flow.ok
$(BUILD)/flow/flow.ok: $(FLOW_SRC)
	flow/run.sh

# the command bench 'flow': runs the flow if stale, then prints its figures
flow-run: flow
	@flow/report.sh

clean:
	rm -rf $(BUILD)
