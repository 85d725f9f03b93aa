# Phase sequencer constraints

current_design phase_seq

set period 10.0
set delay_min 0.3
set delay_max 1.5
set phase_load 0.005

# Clocks
create_clock -name ck -period $period [get_ports ck]

# ckd is ck delayed by d in clkin, outside this block, so it is declared with
# the same waveform and d as its source latency. The two clocks stay related,
# and every path between them is timed.
create_clock -name ckd -period $period [get_ports ckd]
set_clock_latency -source -early $delay_min [get_clocks ckd]
set_clock_latency -source -late $delay_max [get_clocks ckd]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load $phase_load [all_outputs]

# Enable and test mode
# en and tmode are asynchronous to clk, and en also gates ck in clkin, so they
# keep a bound of a fifth of the period instead of a clocked budget, and no
# hold check.
set_input_delay 0 [get_ports {en tmode}]
set_max_delay [expr {0.2 * $period}] -ignore_clock_latency -from [get_ports {en tmode}]
set_false_path -hold -from [get_ports {en tmode}]

# Phase outputs
# The decode takes its windows straight from the ck and ckd ports, so every
# output counts from the clock edge at its port, not from the tree. A select
# must settle before its window opens (max) and may change only once the
# window before it has closed (min).

# S window, from ckd rising to ck rising
# Its early part opens on ckd rising and its select changes on ckd falling; its
# late part opens on ck falling and its select changes on ck rising. Each select
# must settle before its part opens (max) and may change only once its part
# has closed (min).
set_output_delay -max 0 -clock ckd [get_ports {s1 s2}]
set_output_delay -max 0 -clock ck -clock_fall -add_delay [get_ports {s1 s2}]
set_output_delay -min 0 -clock ck -add_delay [get_ports {s1 s2}]
# The early select and the edge that closes its part are the same ckd edge at
# the same d. The hold check takes d at its shortest for the launch and at its
# longest for the capture, so the delay gives the spread back, and the check
# counts from that one edge: the select may change no sooner than it.
set_output_delay -min [expr {$delay_max - $delay_min}] -clock ckd -clock_fall -add_delay [get_ports {s1 s2}]

# H window, from ckd rising to ck falling
set_output_delay -max 0 -clock ckd [get_ports {r1 r2}]
set_output_delay -min 0 -clock ck -clock_fall -add_delay [get_ports {r1 r2}]

# L window, from ckd falling to ck rising
set_output_delay -max 0 -clock ckd -clock_fall [get_ports {z1 z2 smp}]
set_output_delay -min 0 -clock ck -add_delay [get_ports {z1 z2 smp}]

# Test-mode controls
set_output_delay 0 -clock ck [get_ports {tsw lo_hold gm_off}]

# Window edges
# ck and ckd pass through the decode as the edges of every window. Their order
# is the phase gap, which the overlap testbench times on transistors, so only
# the selects are timed against them here.
set_false_path -from [get_ports {ck ckd}] -to [get_ports {s1 s2 r1 r2 z1 z2 smp}]
