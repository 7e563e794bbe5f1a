SHELL := /bin/bash
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
RTL := rtl/grovedac_clock_gate.sv rtl/grovedac_ctrl.sv
COSIM := $(BUILD)/cosim/grovedac_cosim.so
BENCH := $(BUILD)/ctrl/ctrl_bench
RESET := $(BUILD)/ctrl/ctrl_reset.vvp
STIMULUS := $(BUILD)/stimulus/startup.txt
LAYOUTS := unary_array cal_frontend strongarm
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CDL := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
NETLIST := spice/grovedac_ctrl.cdl
STATES := $(BUILD)/ctrl/grovedac_ctrl_ready.ic

.PHONY: $(addprefix layout-,$(LAYOUTS)) $(addprefix picture-,$(LAYOUTS))
.PHONY: all typical startup_mismatch crossings tone noise tables stimulus cosim cells ctrl_bench ctrl_reset flow netlist layout picture plots test check clean

all: $(VENV) tables stimulus cosim cells $(BENCH) $(RESET) layout

# the python packages that the project imports, in a venv of its own
$(VENV):
	python3 -m venv $@
	$@/bin/python -m pip install -q --disable-pip-version-check numpy matplotlib gdstk pytest

# the whole circuit at typical, with the controller in the loop
typical: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/grovedac.toml startup --corner tt --samples 0 --out $(BUILD)/typical

# the startup bench at five mismatch samples a corner, outside CI (15 runs of 11 to 45 CPU minutes, by load)
startup_mismatch: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/grovedac.toml startup --samples 5 --out $(BUILD)/startup_mismatch

# each block's shortest bench at the crossings of tb/crossings.toml, outside CI; signoff's
# verdict is the target's, and the table of figures is written either way
CROSSINGS := slow_cold,fast_hot_low,slow_hot_low,slow_passives_low,fast_passives_high
crossings: all
	mkdir -p $(BUILD)/crossings
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim -j 2 tb/crossings.toml bias_settle array_dc driver_cross \
		datapath frontend ref_match headroom --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings/sim \
		> $(BUILD)/crossings/sim.log 2>&1; status=$$?; \
	$(PYTHON) tb/crossings_table.py $(BUILD)/crossings/sim/spec/values.csv $(BUILD)/crossings/table.rst \
		&& exit $$status

# the 256-sample tone through the transistors at tt, outside CI (one run of about a startup run's cost),
# and the model's SFDR for the same record from a model run at tt
tone: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim tb/outside.toml tone --corner tt --samples 0 --out $(BUILD)/tone
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/grovedac.toml model --corner tt --samples 0 --out $(BUILD)/tone_model
	cd python && $(PYTHON) -m grovedac.benches model_tone ../$(BUILD)/tone_model/spec/model/tt

# an estimate of the StrongARM's noise from .noise at the three corners, outside CI
noise: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim tb/outside.toml strongarm_noise --samples 0 --out $(BUILD)/noise

tables: $(VENV)
	cd python && $(PYTHON) -m grovedac.tables ../$(BUILD)/tables

stimulus: $(STIMULUS)

$(STIMULUS): python/grovedac/stimulus.py | $(VENV)
	cd python && $(PYTHON) -m grovedac.stimulus ../$(BUILD)/stimulus

cosim: $(COSIM)

# vlnggen writes into the current folder, and d_cosim takes the ports in the order of outputs.h
$(COSIM): $(RTL) rtl/grovedac_cosim.v
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- -Wno-fatal $(addprefix $(CURDIR)/,$(RTL)) $(CURDIR)/rtl/grovedac_cosim.v > build.log 2>&1
	test -f $@ || { cat $(BUILD)/cosim/build.log; exit 1; }
	printf 'VL_DATA(16,control_out,11,0)\nVL_DATA(,trim_out,27,0)\n' | diff - <(grep VL_DATA $(BUILD)/cosim/grovedac_cosim_obj_dir/outputs.h)
	printf 'VL_DATA(8,digital_in,3,0)\n' | diff - <(grep VL_DATA $(BUILD)/cosim/grovedac_cosim_obj_dir/inputs.h)

cells: $(STATES)

# .ic files of the routed controller's flops, in its state after RDY and in power-down after a cold start
$(STATES): $(NETLIST) python/grovedac/gates.py | $(VENV)
	mkdir -p $(BUILD)/ctrl
	cd python && $(PYTHON) -m grovedac.gates ../$(NETLIST) $(KIT_CDL) $(KIT_CELLS) --prefix xdut.xctrl \
		--ready ../$(BUILD)/ctrl/grovedac_ctrl_ready.ic --power-down ../$(BUILD)/ctrl/grovedac_ctrl_power_down.ic

$(BENCH): $(RTL) model/grovedac_model.sv tb/ctrl_bench.sv
	mkdir -p $(BUILD)/ctrl
	verilator --binary --timing -Wno-fatal --top-module ctrl_bench -Mdir $(BUILD)/ctrl/obj -o ../ctrl_bench \
		$(RTL) model/grovedac_model.sv tb/ctrl_bench.sv > $(BUILD)/ctrl/verilator.log 2>&1 || { cat $(BUILD)/ctrl/verilator.log; exit 1; }

$(RESET): $(RTL) tb/ctrl_reset.sv
	mkdir -p $(BUILD)/ctrl
	iverilog -g2012 -o $@ $(RTL) tb/ctrl_reset.sv

# real-number model of the array and front end around the controller's RTL
MODEL := $(BUILD)/model/grovedac_model
.PHONY: model
all: $(MODEL)
model: $(MODEL)

$(MODEL): $(RTL) model/grovedac_model.sv
	mkdir -p $(BUILD)/model
	verilator --binary --timing --timescale 1ns/1ps -Wno-fatal --top-module grovedac_model -Mdir $(BUILD)/model/obj \
		-o ../grovedac_model $(RTL) model/grovedac_model.sv > $(BUILD)/model/verilator.log 2>&1 \
		|| { cat $(BUILD)/model/verilator.log; exit 1; }

# the drawn blocks; they take a second each, so they are always redrawn
layout: $(addprefix layout-,$(LAYOUTS))

$(addprefix layout-,$(LAYOUTS)): layout-%: | $(VENV)
	$(PYTHON) layout/$*.py $(BUILD)/layout/$*.gds

picture: $(addprefix picture-,$(LAYOUTS))

# picture sizes in pixels, to each block's aspect
PICTURE_unary_array := 1600 380
PICTURE_cal_frontend := 600 1040
PICTURE_strongarm := 600 620

$(addprefix picture-,$(LAYOUTS)): picture-%: layout-%
	klayout -zz -r layout/picture.py -rd GDS=$(BUILD)/layout/$*.gds -rd PNG=doc/$*.png \
		-rd WIDTH=$(word 1,$(PICTURE_$*)) -rd HEIGHT=$(word 2,$(PICTURE_$*))

# the front end as the macro's benches simulate it: Magic's extraction with its couplings to the
# bias lines VBN and VBC taken to VSSA, because a path of under 0.4 fF between the two lines through
# the front end's bias branch cost ngspice 18 Newton iterations a point at ss, -40 C
FRONTEND_MACRO := $(BUILD)/extracted/cal_frontend_macro.spice
.PHONY: frontend_macro
all: frontend_macro
frontend_macro: layout-cal_frontend | $(VENV)
	signoff extract signoff/cal_frontend.toml cal_frontend
	cd python && $(PYTHON) -m grovedac.coupling ../$(BUILD)/extracted/cal_frontend.spice ../$(FRONTEND_MACRO) \
		--subckt cal_frontend --nets VBN VBC --ground VSSA

# around the model of the array at tt without mismatch, each cell moved to the bench's own targets
ctrl_bench: $(BENCH)
	$(BENCH) +params=tests/cases/model_tt.params

ctrl_reset: $(RESET)
	vvp -n $(RESET)

# the controller through the stock OpenROAD flow, about three CPU minutes on one thread, with its
# netlist compared against the committed one
flow: | $(VENV)
	flow/run $(BUILD)/flow
	cd python && $(PYTHON) -m grovedac.flow ../$(BUILD)/flow --netlist ../$(NETLIST)

# the routed controller's netlist that the benches simulate, renewed from the RTL through the flow
netlist: | $(VENV)
	flow/run $(BUILD)/flow
	cp $(BUILD)/flow/grovedac_ctrl.cdl $(NETLIST)
	$(MAKE) -s cells

# datasheet plots from the waveforms of the last sign-off run and of make tone
plots:
	cd python && $(PYTHON) -m grovedac.plots ../$(BUILD)/signoff/grovedac/spec ../$(BUILD)/tone/spec ../doc

test:
	cd python && $(PYTHON) -m pytest -q ../tests

clean:
	rm -rf $(BUILD)

# the project's test command: unit tests, then the sign-off of every configuration; the venv comes
# first on PATH, so that every post script and command bench runs its python3
check: all
	cd python && $(PYTHON) -m pytest -q ../tests
	export PATH="$(CURDIR)/$(VENV)/bin:$$PATH"; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done
	cd python && $(PYTHON) -m grovedac.runtimes $(addprefix ../$(BUILD)/signoff/,$(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))))
