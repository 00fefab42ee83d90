read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design $::env(POWER_TOP)

# the flow's constraints, which give the clock and the port loads
read_sdc $::env(POWER_SDC)

# clock trees
# The synthesised netlist has no clock tree, a net driven by a port counts no switching power,
# and one cell driving a thousand clock pins would give slews beyond the Liberty's tables. Each
# clock net therefore gets a tree of the kind that the flow's clock tree synthesis builds, a
# clkbuf_16 root and a clkbuf_16 leaf for every 10 sinks.
set leaf_sinks 10

proc build_clock_tree {net_name prefix leaf_sinks} {
  set sinks [get_pins -of_objects [get_nets $net_name] -filter "direction == input"]
  foreach pin $sinks {
    disconnect_pin $net_name $pin
  }
  make_instance ${prefix}_root sky130_fd_sc_hd__clkbuf_16
  make_net ${prefix}_trunk
  connect_pin $net_name ${prefix}_root/A
  connect_pin ${prefix}_trunk ${prefix}_root/X

  set leaf 0
  for {set first 0} {$first < [llength $sinks]} {incr first $leaf_sinks} {
    make_instance ${prefix}_leaf$leaf sky130_fd_sc_hd__clkbuf_16
    make_net ${prefix}_branch$leaf
    connect_pin ${prefix}_trunk ${prefix}_leaf$leaf/A
    connect_pin ${prefix}_branch$leaf ${prefix}_leaf$leaf/X
    foreach pin [lrange $sinks $first [expr {$first + $leaf_sinks - 1}]] {
      connect_pin ${prefix}_branch$leaf $pin
    }
    incr leaf
  }
  return $leaf
}

# every net that reaches a register's clock pin, the pin's own net and each gated one
set clock_nets {}
foreach pin [sta::all_registers -clock_pins] {
  set net [get_name [get_nets -of_objects $pin]]
  if {$net ni $clock_nets} {
    lappend clock_nets $net
  }
}
set tree 0
foreach net $clock_nets {
  set leaves [build_clock_tree $net clock_tree$tree $leaf_sinks]
  puts "clock tree $tree on $net: $leaves leaves"
  incr tree
}

# wires by the Liberty's own wire load model
set_wire_load_model -name Small

# activity of the conversion window
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_power -digits 6
