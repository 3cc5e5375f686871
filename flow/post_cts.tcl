# The clock runs at 10 MHz, where a buffered tree only adds power: every buffer and dummy load that CTS
# placed is taken out again, so each register and clock gate hangs on clk or on its gate's output.
set block [ord::get_db_block]
set removed 0
foreach instance [$block getInsts] {
  set name [$instance getName]
  if { ![string match clkbuf* $name] && ![string match delaybuf* $name] && ![string match clkload* $name] } {
    continue
  }
  set output [$instance findITerm X]
  if { $output ne "NULL" && [$output getNet] ne "NULL" } {
    set input [[$instance findITerm A] getNet]
    set tree_net [$output getNet]
    foreach sink [$tree_net getITerms] {
      if { [$sink getInst] ne $instance } {
        $sink disconnect
        $sink connect $input
      }
    }
    if { [llength [$tree_net getBTerms]] != 0 } {
      error "clock buffer $name drives a port"
    }
    odb::dbInst_destroy $instance
    odb::dbNet_destroy $tree_net
  } else {
    odb::dbInst_destroy $instance
  }
  incr removed
}
puts "removed $removed clock tree cells"
estimate_parasitics -placement

# port delays count from the clock arrival at the registers, so read the constraints again before repair
set ::clock_tree_built 1
source $::env(DALTRIM_SDC_FILE)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
