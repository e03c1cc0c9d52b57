# skimpass controller constraints

# One clock at the port, propagated through the clock gates, so that the clock
# tree builder balances the gated registers with the free-running ones
create_clock -name clk -period 2.5 [get_ports clk]

# Derate as the flow bench does
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set analog_outputs [get_ports {pwm ph1 ph2 smp rst2 rst3 latch}]
set chip_outputs [get_ports {busy event_valid event_point[*] event_code[*] event_above event_below noise_count[*]}]
set inputs [delete_from_list [all_inputs] [get_ports {clk dout}]]

# Drive and load every port like kit buffers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Count port delays from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Inputs come from chip registers on the same clock, a fifth of the period after its edge
set_input_delay {*}$outside -max 0.5 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# The core resolves dout within 2 ns of the latch edge at tick 19, which reaches
# it within the 1.5 ns output budget below. The sequencer takes dout at tick 3,
# four clocks after that edge, and the SR latch holds it until the next one.
set_input_delay {*}$outside -max 3.5 [get_ports dout]
set_input_delay {*}$outside -min 0.0 [get_ports dout]
set_multicycle_path -setup 4 -from [get_ports dout]
set_multicycle_path -hold 3 -from [get_ports dout]

# Let every switch phase and pwm reach its driver within 1.5 ns of the clock edge
set_output_delay {*}$outside -max 1.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# Results go to chip registers on the same clock
set_output_delay {*}$outside -max 1.0 $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs

# Registers clocked through one clock gate
proc gated_registers {gate} {
    set registers [all_registers -cells]
    set found {}
    foreach cell [get_fanout -from [get_pins $gate/GCLK] -flat -only_cells -endpoints_only] {
        if {[lsearch -exact $registers $cell] >= 0} {
            lappend found $cell
        }
    }
    return $found
}
set sequencer_registers [concat [gated_registers step_clock_gate] [gated_registers sequencer.memory_clock_gate]]
set load_registers [gated_registers load_clock_gate]
set memory_gate [get_pins sequencer.memory_clock_gate/GATE]

# The sequencer's clock gate opens only at tick 2 while a capture runs, and a
# start, which restarts the tick count, is taken only while none runs. Two
# sequencer edges are therefore at least four clocks apart. The memory is clocked
# only at sequencer edges, and its gate uses the sequencer's state only at tick 2.
# Hold stays checked at the launching edge.
set_multicycle_path -setup 4 -from $sequencer_registers -to [concat $sequencer_registers $memory_gate]
set_multicycle_path -hold 3 -from $sequencer_registers -to [concat $sequencer_registers $memory_gate]

# The settings, start code and pending start change only at a start or at tick 4,
# and the sequencer's next edge comes at least three clocks later.
set_multicycle_path -setup 3 -from $load_registers -to [concat $sequencer_registers $memory_gate]
set_multicycle_path -hold 2 -from $load_registers -to [concat $sequencer_registers $memory_gate]
