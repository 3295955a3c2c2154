# the including Makefile keeps its own default goal
FLOW_GOAL := $(.DEFAULT_GOAL)

FLOW_RESULTS := build/flow/results/ihp-sg13g2/wake_seq/base
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
FLOW_SYNTH_NETLIST := $(FLOW_RESULTS)/1_2_yosys.v
FLOW_INPUTS := flow/flow.sh flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl rtl/wake_seq.sv

GATE_SPICE := build/gates/wake_seq.spice
GATE_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
GATE_PORTS := clk rst_n en 'alpha[3:0]' en_bias en_amp clamp 'sel[11:1]' ready alpha_err

.PHONY: flow gate-models

flow: $(GATE_SPICE)

# what Icarus needs for either netlist of the flow, the cell models from rtl/rtl.mk
gate-models: $(FLOW_SYNTH_NETLIST) $(FLOW_NETLIST) $(GATES_CELLS)

# one flow run writes every result, the synthesised netlist included
$(FLOW_NETLIST): $(FLOW_INPUTS)
	flow/flow.sh

$(FLOW_SYNTH_NETLIST): $(FLOW_NETLIST)

$(GATE_SPICE): $(FLOW_NETLIST) flow/netlist.py $(GATE_KIT_SPICE)
	@mkdir -p $(@D)
	python3 flow/netlist.py $< $(GATE_KIT_SPICE) $@.tmp wake_seq $(GATE_PORTS)
	mv $@.tmp $@

.DEFAULT_GOAL := $(FLOW_GOAL)
