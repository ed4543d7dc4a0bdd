# ==============================================================================
# constraint.sdc -- SAR logic timing constraints, 1 MHz
# ==============================================================================
# Times in ns, loads in pF (the ihp-sg13g2 Liberty units).

# clock
set clk_period     1000.0
set port_budget    [expr {0.2 * $clk_period}]
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the tree
# is built ('signoff help timing'); before it, from clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# comparator decision, settled N_BIT cycles after cmp_rst falls
set_input_delay  {*}$outside -max $port_budget [get_ports cmp]
set_input_delay  {*}$outside -min 0.0          [get_ports cmp]

# registered outputs into the analog core
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0          [all_outputs]

# asynchronous inputs (two-stage synchronisers)
set asynchronous_inputs [get_ports {core_up rst_n}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
# bound on the wire from each asynchronous input to its synchroniser's first stage
set_max_delay 20.0 -ignore_clock_latency -from $asynchronous_inputs
# no hold check: an asynchronous input's arrival has no relation to clk
set_false_path -hold -from $asynchronous_inputs

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05
