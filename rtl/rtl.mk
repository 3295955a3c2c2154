# the including Makefile keeps its own default goal
RTL_GOAL := $(.DEFAULT_GOAL)

RTL_BUILD := build/rtl
RTL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_IVERILOG := iverilog -g2012
RTL_SEQUENCER := rtl/wake_seq.sv $(RTL_BUILD)/sg13g2_lgcp_1.v $(RTL_CELLS)/sg13g2_udp.v

.PHONY: cosim wake_seq_tb logic_bench reset_test

cosim: $(RTL_BUILD)/wake_seq_cosim.vvp

wake_seq_tb: $(RTL_BUILD)/wake_seq_tb.vvp
	vvp -n $<

# command benches of the sign-off: each prints its one figure
logic_bench: $(RTL_BUILD)/wake_seq_tb.vvp
	@vvp -n $< | grep -E '^(FAIL|failures = )'

reset_test: $(RTL_BUILD)/wake_seq_reset.vvp
	@vvp -n $< | grep -E '^(unknown|unknowns = )'

# Icarus rejects the ifnone paths in the specify blocks of other cells in the
# kit's file, so the clock gate alone is cut out of it into the build folder.
$(RTL_BUILD)/sg13g2_lgcp_1.v: $(RTL_CELLS)/sg13g2_stdcell.v
	mkdir -p $(@D)
	{ echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $<; } > $@.tmp
	grep -q '^endmodule' $@.tmp
	mv $@.tmp $@

$(RTL_BUILD)/wake_seq_cosim.vvp: rtl/wake_seq_cosim.sv $(RTL_SEQUENCER)
	$(RTL_IVERILOG) -s wake_seq_cosim -o $@ $^

$(RTL_BUILD)/wake_seq_tb.vvp: tests/cases/wake_seq_tb.sv $(RTL_SEQUENCER)
	$(RTL_IVERILOG) -s wake_seq_tb -o $@ $^

$(RTL_BUILD)/wake_seq_reset.vvp: tests/cases/wake_seq_reset.sv $(RTL_SEQUENCER)
	$(RTL_IVERILOG) -s wake_seq_reset -o $@ $^

.DEFAULT_GOAL := $(RTL_GOAL)
