# the including Makefile keeps its own default goal
FLOW_GOAL := $(.DEFAULT_GOAL)

FLOW_RESULTS := build/flow/results/ihp-sg13g2/wake_seq/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
FLOW_SYNTH_NETLIST := $(FLOW_RESULTS)/1_2_yosys.v
FLOW_INPUTS := flow/flow.sh flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl rtl/wake_seq.sv

GATE_BUILD := build/gates
GATE_SPICE := $(GATE_BUILD)/wake_seq.spice
GATE_CELLS := $(GATE_BUILD)/sg13g2_stdcell.v
GATE_UDP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
GATE_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
GATE_SOURCES := $(GATE_CELLS) $(GATE_UDP)
GATE_PORTS := clk rst_n en 'alpha[3:0]' en_bias en_amp clamp 'sel[11:1]' ready alpha_err

.PHONY: flow gate-models

flow: $(GATE_SPICE)

gate-models: $(FLOW_SYNTH_NETLIST) $(FLOW_NETLIST) $(GATE_SOURCES)

# one flow run writes every result, the synthesised netlist included
$(FLOW_NETLIST): $(FLOW_INPUTS)
	flow/flow.sh

$(FLOW_SYNTH_NETLIST): $(FLOW_NETLIST)

$(GATE_SPICE): $(FLOW_NETLIST) flow/netlist.py $(GATE_KIT_SPICE)
	@mkdir -p $(@D)
	python3 flow/netlist.py $< $(GATE_KIT_SPICE) $@.tmp wake_seq $(GATE_PORTS)
	mv $@.tmp $@

# Icarus rejects the ifnone paths in the kit's specify blocks. Without them the
# delayed_ nets of the timing checks have no driver, so each becomes its pin.
$(GATE_CELLS): $(RTL_CELLS)/sg13g2_stdcell.v
	@mkdir -p $(@D)
	sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' \
	    -e 's/\bdelayed_\([A-Za-z0-9_]*\)\b/\1/g' $< > $@.tmp
	! grep -q -e specify -e delayed_ $@.tmp
	grep -q '^module sg13g2_dfrbpq_1 ' $@.tmp
	mv $@.tmp $@

.DEFAULT_GOAL := $(FLOW_GOAL)
