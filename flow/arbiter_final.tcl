# ============================================================================
# arbiter_final.tcl   Final timing of the arbiter at each corner
# ============================================================================

set report [file join $::env(REPORTS_DIR) 6_corners.rpt]

proc write_line {path text} {
  set channel [open $path a]
  puts $channel $text
  close $channel
}

# Roles of the timing checks that end on a pin: setup for data, recovery
# for an asynchronous reset.
proc check_roles {pin} {
  set roles {}
  foreach vertex [$pin vertices] {
    set edges [$vertex in_edge_iterator]
    while {[$edges has_next]} {
      lappend roles [[$edges next] role]
    }
    $edges finish
  }
  return $roles
}

close [open $report w]

# ---------------------------------------------------------------- registers
# Every data pin listed here must be an endpoint of both checks at every
# corner, and every reset pin an endpoint of the recovery bound. The latch
# pins are listed apart, because a latch that borrows time shows zero slack.
set pins [dict create data {} reset {} latch {}]
foreach pin [all_registers -data_pins] {
  set roles [check_roles $pin]
  if {"setup" in $roles} {
    dict lappend pins data [get_full_name $pin]
  } elseif {"recovery" in $roles} {
    dict lappend pins reset [get_full_name $pin]
  }
}
foreach pin [all_registers -level_sensitive -data_pins] {
  if {"setup" in [check_roles $pin]} {
    dict lappend pins latch [get_full_name $pin]
  }
}

foreach {kind title} {data Data reset Reset latch Latch} {
  set listed [lsort [dict get $pins $kind]]
  write_line $report "$title pins: [llength $listed]"
  foreach pin $listed {
    write_line $report $pin
  }
}

# ---------------------------------------------------------------- endpoints
foreach corner [sta::scenes] {
  foreach side {max min} {
    write_line $report "Corner: $corner $side"
    report_checks -path_delay $side -scenes $corner -format end -no_line_splits \
      -group_path_count 100000 -endpoint_path_count 1 -digits 4 >> $report
  }
}

# ---------------------------------------------------------------- setup checks
write_line $report "Check setup:"
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops \
  -generated_clocks >> $report
write_line $report "End"
