proc fail {message} {
  puts stderr "sta.tcl: $message"
  exit 1
}

foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC STA_OUT} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}
foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC} {
  if {![file readable $::env($name)]} { fail "$::env($name) is missing" }
}

# DESIGN
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
if {![link_design dr_seq]} { fail "dr_seq does not link" }
read_spef $::env(STA_SPEF)

# The SDC counts port delays from the registers' mean clock arrival once the tree is built.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# PARASITICS
# Every driven net must carry its extracted parasitics, or the slack is that of a bare netlist.
# The tree's dummy loads drive no net and are passed over.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers} $annotation]} {
  fail "no parasitic annotation report: $annotation"
}
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+/\S+)$} $line -> name]} continue
  if {[[get_pins $name] net] ne "NULL"} { incr unannotated }
}

# COMPARATOR CAPTURE EDGES
# cmp0 must be captured on CLK's rising edge and cmp1 on its falling edge, a whole period after
# the edge that decided each.
foreach {port wanted} {cmp0 rise cmp1 fall} {
  set ends [find_timing_paths -from [get_ports $port] -path_delay max -group_path_count 100 -endpoint_path_count 1]
  if {[llength $ends] == 0} { fail "no timed path from $port" }
  foreach path_end $ends {
    set edge [expr {[[$path_end target_clk_edge] transition] eq "^" ? "rise" : "fall"}]
    if {$edge ne $wanted} {
      fail "$port is captured at [get_full_name [$path_end pin]] on the $edge edge, not the $wanted edge"
    }
  }
}

# SLACK
set setup [worst_slack -max]
set hold [worst_slack -min]
set cmp0 [sta::time_sta_ui [[lindex [find_timing_paths -from [get_ports cmp0] -path_delay max] 0] slack]]
set cmp1 [sta::time_sta_ui [[lindex [find_timing_paths -from [get_ports cmp1] -path_delay max] 0] slack]]
foreach value [list $setup $hold $cmp0 $cmp1] {
  if {![string is double -strict $value] || abs($value) > 1000} { fail "an unconstrained slack ($value)" }
}

# REPORTS
set out $::env(STA_OUT)
report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap input_pins} > $out.setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap input_pins} > $out.hold.rpt
report_checks -from [get_ports {cmp0 cmp1}] -path_delay max -group_path_count 2 -digits 3 > $out.cmp.rpt
check_setup -verbose > $out.check.rpt

set figures [open $out.figures w]
puts $figures "setup_ns [format %.4f $setup]"
puts $figures "hold_ns [format %.4f $hold]"
puts $figures "cmp0_setup_ns [format %.4f $cmp0]"
puts $figures "cmp1_setup_ns [format %.4f $cmp1]"
puts $figures "unannotated_nets $unannotated"
close $figures
