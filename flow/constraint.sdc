# fusmir_ctrl constraints (rtl/fusmir_ctrl.sv): a combinational block with no clock, so its timing is the path
# delay from EN and ENDLY to ENB and PRE, stated against a virtual clock (no port, no tree).
current_design fusmir_ctrl

# Budget: 2 ns from either input to either output, at each corner. Every ns here adds to the wake: EN -> ENB
# starts the bias and core, ENDLY -> PRE ends the precharge, so the block sits twice in the chain whose limit is
# 300 ns (architecture, section 4, wake budget: target 150 ns; the extracted mixer wakes in 80 ns at worst, see
# README). 2 ns a path is under 2 % of that target, and about twice the slow corner's delay of a 16x buffer
# into 2 pF (about 0.7 ns), so the flow meets it with the drivers the loads need anyway.
set clk_period 2.0
create_clock -name vclk -period $clk_period
set_input_delay  0 -clock vclk [get_ports {EN ENDLY}]
# Setup: arrival <= the period. Hold: arrival >= 0 (an output may not move before its input did); nothing
# downstream asks for a least delay.
set_output_delay 0 -clock vclk [get_ports {ENB PRE}]

# Input edges, 20-80 % as the kit's Liberty counts them. EN: the chip's 1.2 V CMOS enable, a 100 ps ramp in the
# benches (architecture, section 3), 60 ps 20-80 %: 0.1 ns. ENDLY: the bias block's one-shot output, whose
# sense inverter follows the RC ramp, so its edge is slow: 1.01 ns at ss_cold, 1.06 ns at ss_hot and 0.65 ns
# at ff_hot in a transient of the whole mixer with this block's routed netlist (the flow's first report to the
# lead); 1.5 ns, with room.
set_input_transition 0.1 [get_ports EN]
set_input_transition 1.5 [get_ports ENDLY]

# Loads (netlist/fusmir.spice and the architecture, section 2): ENB drives the core's pull-downs, the LO
# buffer and the bias block, about 2 pF, plus 45 fF of route (CWENB); PRE drives the LO buffer's precharge
# switches and the bias block's VBP boost, about 0.5 pF, plus 23 fF (CWPRE).
set_load 2.045 [get_ports ENB]
set_load 0.523 [get_ports PRE]

# Edges and loads within the cells' own limits (Liberty: 2.5 ns, and each cell's max capacitance), which the
# flow repairs to; no tighter limit: the wake waits tens of ns on the bias and the one-shot, not on these edges,
# and a design-wide one would flag ENDLY's slow edge, which is the bias block's. The kit's fanout limit (8)
# stated, as signoff's timing rules ask.
set_max_fanout 8 [current_design]

# 5 % on-chip variation on cell and net delays, late 1.05 and early 0.95, at every corner.
set_timing_derate -cell_delay -late 1.05
set_timing_derate -cell_delay -early 0.95
set_timing_derate -net_delay -late 1.05
set_timing_derate -net_delay -early 0.95
