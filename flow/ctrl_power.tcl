# INPUTS
set results build/flow/results/ihp-sg13g2/haber_lume_ctrl/base
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.0
set_power_activity -input_ports dout -activity 0.5

proc read_report {path} {
  set stream [open $path]
  set text [read $stream]
  close $stream
  return $text
}

# RUNNING
# OpenSTA propagates the clock through the gate whatever its enable, so this is the busy figure.
file mkdir build/flow/final
report_power > build/flow/final/busy_power.rpt
regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} [read_report build/flow/final/busy_power.rpt] -> busy
puts [format "busy_power_uw = %.1f" [expr {$busy * 1e6}]]

# IDLE
# With the gate closed only the free part of the tree runs: the buffers from clk, the gate
# itself and the flip-flops on the free clock.
set free {}
set nets [list [get_nets clk]]
while {[llength $nets]} {
  set net [lindex $nets 0]
  set nets [lrange $nets 1 end]
  foreach pin [get_pins -of_objects $net -filter "direction==input"] {
    set cell [get_cells -of_objects $pin]
    lappend free $cell
    if {[string match "sg13g2_buf*" [get_property $cell ref_name]]} {
      foreach out [get_pins -of_objects $cell -filter "direction==output"] {
        set next [get_nets -quiet -of_objects $out]
        if {$next ne ""} { lappend nets $next }
      }
    }
  }
}
report_power -instances $free > build/flow/final/idle_power.rpt
set idle 0.0
foreach line [split [read_report build/flow/final/idle_power.rpt] "\n"] {
  if {[regexp {^\s*\S+\s+\S+\s+\S+\s+([0-9.eE+-]+)\s+\S+$} $line -> total]} {
    set idle [expr {$idle + $total}]
  }
}
puts "free-running cells: [llength $free]"
puts [format "idle_power_uw = %.1f" [expr {$idle * 1e6}]]
