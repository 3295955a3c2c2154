# the including Makefile keeps its own default goal
RTL_GOAL := $(.DEFAULT_GOAL)

RTL_BUILD := build/rtl
RTL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_IVERILOG := iverilog -g2012
RTL_PYTHON := $(or $(PYTHON),python3)
RTL_SEQUENCER := rtl/wake_seq.sv $(RTL_BUILD)/sg13g2_lgcp_1.v $(RTL_CELLS)/sg13g2_udp.v

# gate-level sequencer of the reset test, the flow's routed netlist unless the
# including Makefile names another; one with no rule to make it stops the test
GATES_NETLIST ?= build/flow/results/ihp-sg13g2/wake_seq/base/6_final.v
GATES_CELLS := $(RTL_BUILD)/sg13g2_stdcell_functional.v $(RTL_CELLS)/sg13g2_udp.v

.PHONY: cosim counts wake_seq_tb logic_bench reset_test

cosim: $(RTL_BUILD)/wake_seq_cosim.vvp

# the phase counts as SPICE parameters, for the wake phases bench
counts: $(RTL_BUILD)/wake_counts.inc

wake_seq_tb: $(RTL_BUILD)/wake_seq_tb.vvp
	vvp -n $<

# command benches of the sign-off: each prints its one figure
# Each testbench ends with a non-zero status exactly when its count is not
# zero. The rule checks that pairing and then exits 0, so the row judges the
# figure; a run with no count, or a status that disagrees with it, fails the
# rule and prints no figure.
RTL_COUNT = count=$$(sed -n 's/^$(1) = \([0-9][0-9]*\)$$/\1/p' $(2)); \
  case "$$status:$$count" in \
    0:0 | [1-9]*:[1-9]*) ;; \
    *) echo "$(2): status $$status with '$(1) = $$count'"; exit 1 ;; \
  esac

logic_bench: $(RTL_BUILD)/wake_seq_tb.vvp
	@log=$(RTL_BUILD)/wake_seq_tb.log; \
	vvp -n $< > $$log 2>&1; status=$$?; \
	grep -E '^FAIL' $$log; \
	$(call RTL_COUNT,failures,$$log); \
	echo "failures = $$count"

# The RTL and the netlist are counted apart and summed as the figure.
reset_test: $(RTL_BUILD)/wake_seq_reset_rtl.vvp $(RTL_BUILD)/wake_seq_reset_gates.vvp
	@total=0; \
	for view in rtl gates; do \
	  log=$(RTL_BUILD)/wake_seq_reset_$$view.log; \
	  vvp -n $(RTL_BUILD)/wake_seq_reset_$$view.vvp > $$log 2>&1; status=$$?; \
	  grep -E '^unknown ' $$log | sed "s/^/$$view: /"; \
	  $(call RTL_COUNT,unknowns,$$log); \
	  echo "unknowns_$$view = $$count"; total=$$((total + count)); \
	done; \
	echo "unknowns = $$total"

# Icarus rejects the ifnone paths in the specify blocks of other cells in the
# kit's file, so the clock gate alone is cut out of it into the build folder.
$(RTL_BUILD)/sg13g2_lgcp_1.v: $(RTL_CELLS)/sg13g2_stdcell.v
	mkdir -p $(@D)
	{ echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $<; } > $@.tmp
	grep -q '^endmodule' $@.tmp
	mv $@.tmp $@

$(RTL_BUILD)/sg13g2_stdcell_functional.v: $(RTL_CELLS)/sg13g2_stdcell.v scripts/strip_specify.py
	$(RTL_PYTHON) scripts/strip_specify.py $< $@

$(RTL_BUILD)/wake_seq_expected.svh: doc/settling.rst scripts/settle_table.py
	$(RTL_PYTHON) scripts/settle_table.py $< $@

$(RTL_BUILD)/wake_counts.inc: rtl/wake_seq.sv scripts/wake_counts.py
	$(RTL_PYTHON) scripts/wake_counts.py $< $@

$(RTL_BUILD)/wake_seq_cosim.vvp: rtl/wake_seq_cosim.sv $(RTL_SEQUENCER)
	$(RTL_IVERILOG) -s wake_seq_cosim -o $@ $^

$(RTL_BUILD)/wake_seq_tb.vvp: tests/cases/wake_seq_tb.sv $(RTL_SEQUENCER) $(RTL_BUILD)/wake_seq_expected.svh
	$(RTL_IVERILOG) -I $(RTL_BUILD) -s wake_seq_tb -o $@ $(filter-out %.svh,$^)

$(RTL_BUILD)/wake_seq_reset_rtl.vvp: tests/cases/wake_seq_reset.sv $(RTL_SEQUENCER)
	$(RTL_IVERILOG) -s wake_seq_reset -o $@ $^

$(RTL_BUILD)/wake_seq_reset_gates.vvp: tests/cases/wake_seq_reset.sv $(GATES_NETLIST) $(GATES_CELLS)
	$(RTL_IVERILOG) -s wake_seq_reset -o $@ $^

.DEFAULT_GOAL := $(RTL_GOAL)
