# iris_cal timing constraints: 250 MHz calibration clock on clk.
# Read by the flow (synthesis, placement, CTS, routing) and by flow/sta.tcl on the routed design.

current_design iris_cal

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# Jitter of the 250 MHz clock and the spread between the flow's nominal RC extraction and the
# min/max RC of sign-off: 0.2 ns on setup, 0.05 ns on hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation: 5% on every cell and net delay, early and late.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Ports. Inputs are driven by a sg13g2_buf_4 (a neighbour's output stage or the bias block's
# Schmitt-trigger inverter); outputs load 10 fF: a trim-DAC switch gate, the lo_buf enable or the
# comparator's clock and auto-zero buffers (about 5 fF of gates) plus about 50 um of route.
set cmp_inputs  [get_ports {cmp_i cmp_q}]
set reg_inputs  [get_ports {rst_n load_en load_i[*] load_q[*]}]
set all_outs    [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $all_outs

# Inputs on clk, latest arrival:
#  cmp_i, cmp_q: the comparators' SR latches, fired by this block's own strobe output; they get
#    clock-to-strobe, the route there and back and the StrongARM latch's resolution: half the
#    period, 2.0 ns.
#  load_en, load_i, load_q: the test register in the baseband logic on the same clock; rst_n: the
#    chip's reset synchroniser on the same clock (recovery and removal checked). One register's
#    clock-to-output and the route across to this block: a quarter of the period, 1.0 ns.
# Earliest arrival 0.1 ns: one register's clock-to-output beside the block.
set_input_delay -max 2.0 -clock clk $cmp_inputs
set_input_delay -max 1.0 -clock clk $reg_inputs
set_input_delay -min 0.1 -clock clk [list $cmp_inputs $reg_inputs]

# Outputs on clk: the last quarter of the period is kept for the route across to the analog blocks
# and their input buffers, so codes, mute, az and strobe leave the block within 3 ns of the edge and
# strobe's comparator decision (the cmp inputs above) still lands inside its cycle. No hold
# requirement outside: the analog inputs sample nothing.
set_output_delay -max 1.0 -clock clk $all_outs
set_output_delay -min 0.0 -clock clk $all_outs

# bias_ok is asynchronous (the bias block's reference check) and enters through the two-register
# synchroniser sync[1:0]: no hold check, and its route to the first register bounded to one period.
# The zero input delay only gives the path a start; the bound replaces the clocked setup check.
set_input_delay 0.0 -clock clk [get_ports bias_ok]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports bias_ok]
set_false_path -hold -from [get_ports bias_ok]
