# ---------------------------------------------------------------------------
# logic.mk  sequencer build for d_cosim and its unit testbench
# ---------------------------------------------------------------------------

IVERILOG   ?= iverilog
VVP        ?= vvp
LOGIC_DIR  := build/logic
LOGIC_RTL  := rtl/beryl_seq.sv
LOGIC_FLAGS = -g2012 -Wall -Wno-timescale -I rtl

.PHONY: logic logic-test logic-reset logic-bench

logic: $(LOGIC_DIR)/beryl_seq_cosim.vvp

# ---------------------------------------------------------------------------
# Co-simulation image
# ---------------------------------------------------------------------------
# ngspice loads this through ivlng (simulation="ivlng" in the d_cosim model).
# The wrapper is compiled first, so its timescale also covers beryl_seq.

$(LOGIC_DIR)/beryl_seq_cosim.vvp: rtl/beryl_seq_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_FLAGS) -s beryl_seq_cosim -o $@ $^

# ---------------------------------------------------------------------------
# Unit testbench
# ---------------------------------------------------------------------------

$(LOGIC_DIR)/tb_beryl_seq.vvp: rtl/tb_beryl_seq.sv $(LOGIC_RTL) rtl/tb_common.svh
	@mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_FLAGS) -s tb_beryl_seq -o $@ $(filter %.sv,$^)

logic-test: $(LOGIC_DIR)/tb_beryl_seq.vvp
	$(VVP) -n $<

# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

$(LOGIC_DIR)/tb_beryl_seq_reset.vvp: rtl/tb_beryl_seq_reset.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_FLAGS) -s tb_beryl_seq_reset -o $@ $^

logic-reset: $(LOGIC_DIR)/tb_beryl_seq_reset.vvp
	$(VVP) -n $<

# ---------------------------------------------------------------------------
# Logic bench of sign-off
# ---------------------------------------------------------------------------
# The reset test and the bench around the model, compiled into a scratch
# folder by the script.

logic-bench:
	$(PYTHON) -m beryl.logic
