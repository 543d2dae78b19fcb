# Health test: 100 MHz chip clock; raw from trng_top's OUT, valid 3 ns after each clk edge.
current_design health_test

set period 10.0
create_clock -name clk -period $period [get_ports clk]
# Jitter of the chip clock and skew to the registers outside the block.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation at each corner: late paths 5% slower, early paths 5% faster,
# on cells and nets, clock and data alike.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Inputs come with 100 ps edges, as in the analog benches.
set_input_transition 0.1 [all_inputs]

# raw is valid 3 ns after each clk edge (trng_top's OUT into 2 pF); it may change right at the edge.
set_input_delay -clock clk -max 3.0 [get_ports raw]
set_input_delay -clock clk -min 0.0 [get_ports raw]

# rst asserts asynchronously but is released by the chip's reset synchroniser, a register on clk:
# a release up to 2 ns (20%) after the edge, so recovery and removal are timed.
set_input_delay -clock clk -max 2.0 [get_ports rst]
set_input_delay -clock clk -min 0.0 [get_ports rst]

# fail and done go to the security module's registers on the same clock: 3 ns (30%) of the period
# is left for the wire and logic outside, and the outside flop's hold is taken as zero.
set_output_delay -clock clk -max 3.0 [get_ports {fail done}]
set_output_delay -clock clk -min 0.0 [get_ports {fail done}]
set_load 0.01 [get_ports {fail done}]
