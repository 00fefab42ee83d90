source /opt/signoff/sdc.tcl

# clock pin at 100 MHz
create_clock -name CLK -period 10.0 [get_ports $clock_port]
set_input_transition 0.1 [get_ports $clock_port]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# jitter of the clock pin
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# driver latch window, held by the rows of the bench driver_timing
# The drivers latch D on the falling edge of their clock, which dac_clock takes from the CLK pin,
# so these outputs count from the pin's falling edge and not from the block's own tree. Setup
# counts against the earliest latch clock and hold against the latest.
set driver_clock_min 0.15
set driver_clock_max 0.40
set driver_setup 0.20
set driver_hold 0.10
set driver_output_max [expr {$driver_setup - $driver_clock_min}]
set driver_output_min [expr {-($driver_clock_max + $driver_hold)}]

# port budgets
# Ports other than the driver lines count from the mean clock arrival of the block's registers.
# CODE, BYPASS and RST_N come from registers outside the converter. Q comes from the comparator's
# SR latch, which the sequencer reads cycles after CMPCLK. The comparator lines and READY settle
# for hundreds of ns before anything uses them, so half a period is ample for these.
set code_input_max 4.0
set code_input_min 0.5
set control_input_max 5.0
set control_input_min 0.5
set control_output_max 5.0
set control_output_min 0.0

# loads
# A driver's D and EN pins see little more than up to 200 um of wire. The CA and CB
# lines each drive the 3 um2 gate of a routing switch and cross the array.
set driver_load 0.03
set control_load 0.05
