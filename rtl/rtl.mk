# rtl.mk: logic of subpuf (puf_seq). Included by the top Makefile; paths from the project root.
#
#   make cosim        build/rtl/puf_seq_cosim.vvp, the Icarus image that ngspice d_cosim loads
#   make cosim-smoke  ngspice runs tests/cases/cosim_smoke.sp through d_cosim (fails unless smoke_ok = 1)
#   make logic-bench  self-checking bench: prints failures = N and checks = N
#   make logic-reset  Icarus reset test: prints unknown_after_reset = N
#   make flow         stock OpenROAD flow on puf_seq (sky130hd, 20 ns): violations, period, slacks
#
# logic-bench, logic-reset and flow exit non-zero only if a tool fails; the figures judge.

RTL_BUILD   := build/rtl
RTL_SRC     := rtl/puf_seq.sv
RTL_COSIM   := rtl/puf_seq_cosim.sv
RTL_TB      := tb/subpuf_model.sv tb/puf_seq_tb.sv
RTL_RESETTB := tb/puf_seq_reset_tb.sv
IVERILOG    ?= iverilog
VVP         ?= vvp
NGSPICE     ?= ngspice

.PHONY: cosim cosim-smoke logic-bench logic-reset flow

cosim: $(RTL_BUILD)/puf_seq_cosim.vvp

# d_cosim loads the top puf_seq_cosim_spice (ports of at most 32 bits, see rtl/puf_seq_cosim.sv)
$(RTL_BUILD)/puf_seq_cosim.vvp: $(RTL_SRC) $(RTL_COSIM)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s puf_seq_cosim_spice -o $@ $(RTL_SRC) $(RTL_COSIM)

cosim-smoke: $(RTL_BUILD)/puf_seq_cosim.vvp
	$(NGSPICE) -b tests/cases/cosim_smoke.sp > $(RTL_BUILD)/cosim_smoke.log 2>&1
	@grep -E '^(phase_at_[0-9]+|phase_end|ones|errors|rows_ok|done|timeout|t_pwr_en_first_ns|smoke_ok) +=' $(RTL_BUILD)/cosim_smoke.log
	@grep -q '^smoke_ok = 1' $(RTL_BUILD)/cosim_smoke.log

$(RTL_BUILD)/puf_seq_tb.vvp: $(RTL_SRC) $(RTL_COSIM) $(RTL_TB)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s puf_seq_tb -o $@ $(RTL_SRC) $(RTL_COSIM) $(RTL_TB)

logic-bench: $(RTL_BUILD)/puf_seq_tb.vvp
	$(VVP) -n $< > $(RTL_BUILD)/logic_bench.log
	@grep -E '^(FAIL|failures|checks) ' $(RTL_BUILD)/logic_bench.log

$(RTL_BUILD)/puf_seq_reset_tb.vvp: $(RTL_SRC) $(RTL_COSIM) $(RTL_RESETTB)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s puf_seq_reset_tb -o $@ $(RTL_SRC) $(RTL_COSIM) $(RTL_RESETTB)

logic-reset: $(RTL_BUILD)/puf_seq_reset_tb.vvp
	$(VVP) -n $< > $(RTL_BUILD)/logic_reset.log
	@grep -E '^(unknown bits|probes|selftest_errors|reset_value_errors|unknown_after_reset) ' $(RTL_BUILD)/logic_reset.log

flow:
	bash flow/run_flow.sh
