# Toltap sequencer constraints

# clock from the bench
create_clock -name clk -period 100 [get_ports clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cmp}]

# Each output drives one buf_2 or buf_4 input of the core's output cells (2.4 fF at most) and
# its wire.
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count port budgets from the mean clock arrival at the registers. Before the tree this is the
# clock itself, and once clock_tree_built is set it is a register clock pin near the mean.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator's SR latch changes only after the strobe rises on a falling edge, and its
# output is sampled at the next rising edge. Allow 10 ns for the strobe to leave the logic and
# 20 ns for the comparator to decide.
set_input_delay {*}$outside -clock_fall -max 30 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# Reset is asserted asynchronously, and its release is synchronised inside. Every other
# register holds its reset value until the synchroniser's output rises, so bound the release
# to half a cycle and drop its hold check.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 50 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Each output must settle within 10 ns of the edge that launches it, whichever edge that is.
# Referencing the outputs to both edges makes the next opposite edge, 50 ns later, the
# setup check for every output.
set outputs [all_outputs]
set_output_delay {*}$outside -max 40 $outputs
set_output_delay {*}$outside -min 0 $outputs
set_output_delay {*}$outside -clock_fall -max 40 -add_delay $outputs
set_output_delay {*}$outside -clock_fall -min 0 -add_delay $outputs
