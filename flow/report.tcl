# one corner of the routed block, for run_flow.py
set results $::env(REPORT_RESULTS)
set corner  $::env(REPORT_CORNER)

foreach library $::env(REPORT_LIBS) {
  read_liberty $library
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set ::clock_tree_built 1
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# the SDC sets loads after the first parasitics, so annotate again
read_spef $results/6_final.spef

with_output_to_variable unchecked { check_setup -verbose }
if { [string trim $unchecked] ne "" } {
  puts $unchecked
  error "check_setup is not clean at $corner"
}

proc figure { name value } {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "$name has no finite value ($value)"
  }
  puts [format "%s = %.4f" $name $value]
}

if { $::env(REPORT_KIND) eq "timing" } {
  report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
  report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
  figure setup_slack_${corner}_ns [worst_slack -max]
  figure hold_slack_${corner}_ns [worst_slack -min]
} elseif { $::env(REPORT_KIND) eq "activity" } {
  # every pin of the routed netlist takes its activity from the simulation
  read_vcd -scope TB/DUT $::env(REPORT_VCD)
  with_output_to_variable annotation { report_activity_annotation }
  puts $annotation
  if { ![regexp {vcd\s+(\d+)} $annotation -> annotated] || $annotated == 0
       || ![regexp {unannotated\s+(\d+)} $annotation -> unannotated] || $unannotated != 0 } {
    error "the VCD does not annotate every pin"
  }
  report_power
  report_power -instances [get_cells *] -digits 3
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  figure $::env(REPORT_FIGURE) [expr {$total * 1e6}]
} else {
  # an estimate at the timer's usual input activity, with the clock at 10 MHz
  set_power_activity -input -activity 0.1
  report_power
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  figure logic_power_default_activity_uw [expr {$total * 1e6}]

  # placed cells without fill, and their standard-cell area rather than the core area
  set cells 0
  set flip_flops 0
  set clock_gates 0
  set clock_buffers 0
  set area 0.0
  set micron [[ord::get_db_tech] getDbUnitsPerMicron]
  foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if { [$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP} } {
      continue
    }
    incr cells
    if { [string match sg13g2_df* [$master getName]] } {
      incr flip_flops
    } elseif { [string match sg13g2_*lgcp* [$master getName]] } {
      incr clock_gates
    } elseif { [string match clkbuf* [$instance getName]] } {
      incr clock_buffers
    }
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
  if { $cells == 0 } {
    error "no placed cells in 6_final.odb"
  }
  puts "logic_cells = $cells"
  puts "logic_flip_flops = $flip_flops"
  puts "logic_clock_gates = $clock_gates"
  puts "logic_clock_buffers = $clock_buffers"
  figure logic_area_um2 $area
}
