# ============================================================================
# logic.mk   Simulation, co-simulation and flow targets of cyclic_ctrl
# ============================================================================

LOGIC_BUILD    := build/logic
LOGIC_RTL      := rtl/cyclic_ctrl.sv
LOGIC_CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: rtl-sim reset-test rtl-report reset-report cosim-build cosim-smoke synth logic-power flow

$(LOGIC_BUILD):
	@mkdir -p $@

# ----------------------------------------------------------------------------
# Icarus testbenches
# ----------------------------------------------------------------------------

# Testbenches go first on the command line, so their timescale reaches the RTL.
# Both benches run before either count is judged.
rtl-sim: | $(LOGIC_BUILD)
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/tb_cyclic_ctrl.vvp tests/logic/tb_cyclic_ctrl.sv $(LOGIC_RTL)
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/tb_model.vvp $(MODEL_PACKAGE) tests/logic/tb_model.sv $(MODEL_MODULES) $(LOGIC_RTL)
	@status=0; \
	vvp -n $(LOGIC_BUILD)/tb_cyclic_ctrl.vvp > $(LOGIC_BUILD)/rtl_sim.log || status=1; \
	vvp -n $(LOGIC_BUILD)/tb_model.vvp > $(LOGIC_BUILD)/model_sim.log || status=1; \
	cat $(LOGIC_BUILD)/rtl_sim.log $(LOGIC_BUILD)/model_sim.log; \
	tail -n 1 $(LOGIC_BUILD)/rtl_sim.log | grep -qx 'sequence_failures = 0' || status=1; \
	tail -n 1 $(LOGIC_BUILD)/model_sim.log | grep -qx 'model_failures = 0' || status=1; \
	exit $$status

# For signoff: the figures only, so that a failing count is judged, not taken
# for a crash of the bench. A bench that ends without its count prints no sum.
rtl-report: | $(LOGIC_BUILD)
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/tb_cyclic_ctrl.vvp tests/logic/tb_cyclic_ctrl.sv $(LOGIC_RTL)
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/tb_model.vvp $(MODEL_PACKAGE) tests/logic/tb_model.sv $(MODEL_MODULES) $(LOGIC_RTL)
	@vvp -n $(LOGIC_BUILD)/tb_cyclic_ctrl.vvp > $(LOGIC_BUILD)/rtl_report.log || true
	@vvp -n $(LOGIC_BUILD)/tb_model.vvp > $(LOGIC_BUILD)/model_report.log || true
	@grep -hE '^[a-z_]+ = [0-9]+$$' $(LOGIC_BUILD)/rtl_report.log $(LOGIC_BUILD)/model_report.log || true
	@sequence=$$(tail -n 1 $(LOGIC_BUILD)/rtl_report.log | sed -n 's/^sequence_failures = \([0-9][0-9]*\)$$/\1/p'); \
	model=$$(tail -n 1 $(LOGIC_BUILD)/model_report.log | sed -n 's/^model_failures = \([0-9][0-9]*\)$$/\1/p'); \
	if [ -z "$$sequence" ] || [ -z "$$model" ]; then \
	  echo "rtl-report: a logic bench ended without its failure count" >&2; exit 1; \
	fi; \
	echo "failures = $$((sequence + model))"

reset-report: | $(LOGIC_BUILD)
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/tb_reset.vvp tests/logic/tb_reset.sv $(LOGIC_RTL)
	@vvp -n $(LOGIC_BUILD)/tb_reset.vvp | grep -E '^[a-z_]+ = [0-9]+$$'

reset-test: | $(LOGIC_BUILD)
	@$(LOGIC_IVERILOG) -o $(LOGIC_BUILD)/tb_reset.vvp tests/logic/tb_reset.sv $(LOGIC_RTL)
	@vvp -n $(LOGIC_BUILD)/tb_reset.vvp > $(LOGIC_BUILD)/reset_test.log
	@cat $(LOGIC_BUILD)/reset_test.log
	@grep -qx 'sequence_errors = 0' $(LOGIC_BUILD)/reset_test.log
	@grep -qx 'nonzero_in_reset = 0' $(LOGIC_BUILD)/reset_test.log
	@tail -n 1 $(LOGIC_BUILD)/reset_test.log | grep -qx 'unknown_outputs = 0'

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

# The package goes ahead of the modules that import it.
MODEL_BUILD   := build/model
MODEL_PACKAGE := model/input_wave.sv
MODEL_MODULES := model/adc_model.sv model/input_sampler.sv model/residue_bank.sv model/comparator_model.sv

.PHONY: model-build

# Written under a scratch name and renamed, so that runs started side by side
# never load a half-written build.
model-build: $(MODEL_BUILD)/model_bench.vvp

$(MODEL_BUILD)/model_bench.vvp: $(MODEL_PACKAGE) model/model_bench.sv $(MODEL_MODULES) $(LOGIC_RTL)
	@mkdir -p $(MODEL_BUILD)
	@$(LOGIC_IVERILOG) -o $@.$$$$ $(MODEL_PACKAGE) model/model_bench.sv $(MODEL_MODULES) $(LOGIC_RTL) \
	  && mv -f $@.$$$$ $@

# ----------------------------------------------------------------------------
# ngspice d_cosim
# ----------------------------------------------------------------------------

# ngspice loads build/logic/ctrl_cosim.vvp relative to its working directory,
# which must be the project root.
cosim-build: $(LOGIC_BUILD)/ctrl_cosim.vvp

$(LOGIC_BUILD)/ctrl_cosim.vvp: rtl/ctrl_cosim.sv $(LOGIC_RTL) | $(LOGIC_BUILD)
	@$(LOGIC_IVERILOG) -o $@ rtl/ctrl_cosim.sv $(LOGIC_RTL)

cosim-smoke: cosim-build
	@ngspice -b tests/logic/cosim_smoke.sp > $(LOGIC_BUILD)/cosim_smoke.log 2>&1
	@sed -n '/^Index/,/^cosim_failures/p' $(LOGIC_BUILD)/cosim_smoke.log
	@grep -qx 'cosim_failures = 0.000000e+00' $(LOGIC_BUILD)/cosim_smoke.log

# ----------------------------------------------------------------------------
# Synthesis and power
# ----------------------------------------------------------------------------

synth: $(LOGIC_BUILD)/cyclic_ctrl_synth.v

$(LOGIC_BUILD)/cyclic_ctrl_synth.v: flow/synth.tcl $(LOGIC_RTL) | $(LOGIC_BUILD)
	@yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl
	@sed -n '/cells$$/,/Chip area/p' $(LOGIC_BUILD)/synth_stat.txt

# Activity comes from the testbench run on the synthesised netlist, because
# only ports keep their names between the RTL and the netlist. The cell models
# draw warnings from Icarus about their specify blocks, kept in a log.
logic-power: synth
	@iverilog -g2012 -Wno-timescale -o $(LOGIC_BUILD)/tb_gate.vvp tests/logic/tb_cyclic_ctrl.sv \
	  $(LOGIC_BUILD)/cyclic_ctrl_synth.v $(LOGIC_CELLS)/sg13g2_stdcell.v $(LOGIC_CELLS)/sg13g2_udp.v \
	  > $(LOGIC_BUILD)/gate_compile.log 2>&1
	@vvp -n $(LOGIC_BUILD)/tb_gate.vvp +random=300 +vcd=$(LOGIC_BUILD)/power.vcd > $(LOGIC_BUILD)/gate_sim.log
	@tail -n 1 $(LOGIC_BUILD)/gate_sim.log
	@tail -n 1 $(LOGIC_BUILD)/gate_sim.log | grep -qx 'sequence_failures = 0'
	@sta -no_init -exit flow/power.tcl > $(LOGIC_BUILD)/power.log 2>&1
	@grep -x 'logic_power_uw = .*' $(LOGIC_BUILD)/power.log

# ----------------------------------------------------------------------------
# OpenROAD flow
# ----------------------------------------------------------------------------

flow:
	@flow/run_flow.sh
