set results $::env(CTRL_RESULTS)
set reports $::env(CTRL_REPORTS)
file mkdir $reports

proc figure {name value} {
  puts "figure $name $value"
}

# DESIGN
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(CTRL_SDC)

# The figures are defined with propagated clocks and a 5% derate, whatever the SDC holds.
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SDC's set_load is timed wrongly until the parasitics are read again.
read_spef $results/6_final.spef

# TIMING
foreach corner {slow fast} {
  figure setup_slack_${corner}_ns [sta::worst_slack -corner $corner -max]
  figure hold_slack_${corner}_ns [sta::worst_slack -corner $corner -min]
  figure setup_tns_${corner}_ns [sta::total_negative_slack -corner $corner -max]
  figure hold_tns_${corner}_ns [sta::total_negative_slack -corner $corner -min]

  report_checks -corner $corner -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout input_pins} -digits 3 > $reports/timing_setup_$corner.rpt
  report_checks -corner $corner -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout input_pins} -digits 3 > $reports/timing_hold_$corner.rpt
  report_clock_skew -corner $corner -setup -digits 3 > $reports/timing_clock_skew_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/timing_electrical.rpt

# ANTENNAS
# check_antennas logs the violating nets (ANT-0002) and pins (ANT-0001); ctrl_flow.py reads both.
check_antennas -report_file $reports/antennas.rpt

# CELLS AND AREA
set block [ord::get_db_block]
set all 0
set physical 0
foreach inst [$block getInsts] {
  incr all
  if {[[$inst getMaster] getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
    incr physical
  }
}
figure cell_count $all
figure logic_cells [expr {$all - $physical}]
figure fill_cells $physical

set dbu [$block getDbUnitsPerMicron]
foreach {name box} [list core [$block getCoreArea] die [$block getDieArea]] {
  figure ${name}_area_um2 [format %.1f [expr {double([$box dx]) * [$box dy] / ($dbu * $dbu)}]]
}
