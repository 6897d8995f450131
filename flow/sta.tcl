# Static timing of the routed iris_cal at one corner, in OpenSTA (sta -exit flow/sta.tcl).
# Environment: STA_LIB (that corner's Liberty alone), STA_NETLIST (6_final.v), STA_SPEF (6_final.spef,
# the flow's OpenRCX extraction), STA_SDC (flow/constraint.sdc, with its 5% derates), STA_REPORT.
# Prints setup_slack_ns and hold_slack_ns (worst over setup/recovery and hold/removal checks);
# any error, an unlinked or unannotated design, or an unconstrained register stops with exit 1.

proc capture { script } {
  sta::redirect_string_begin
  set code [catch { uplevel 1 $script } msg]
  set text [sta::redirect_string_end]
  if { $code } {
    fail "$script: $msg"
  }
  return $text
}

proc fail { msg } {
  puts stderr "sta.tcl: $msg"
  exit 1
}

foreach var {STA_LIB STA_NETLIST STA_SPEF STA_SDC STA_REPORT} {
  if { ![info exists ::env($var)] || ![file readable $::env($var)] && $var != "STA_REPORT" } {
    fail "$var is not set or not readable"
  }
}

if { [catch {
  read_liberty $::env(STA_LIB)
  read_verilog $::env(STA_NETLIST)
  link_design iris_cal
  read_spef $::env(STA_SPEF)
  read_sdc $::env(STA_SDC)
  # After the tree: clock arrivals from the routed, extracted clock nets.
  set_propagated_clock [all_clocks]
} msg] } {
  fail "loading the design: $msg"
}

set sta_recovery_removal_checks_enabled 1

# Every driven net carries the extraction. The clock tree's dummy loads (clkload*) drive no net and
# have nothing to annotate.
set annot [capture {report_parasitic_annotation -report_unannotated}]
if { ![regexp {Found (\d+) unannotated drivers} $annot] } {
  fail "no parasitic annotation report: $annot"
}
set n_unannot 0
foreach line [split $annot "\n"] {
  set pin_name [string trim $line]
  if { $pin_name == "" || [string match "Found *" $pin_name] } {
    continue
  }
  set pin [get_pins -quiet $pin_name]
  if { $pin == "" } {
    set pin [get_ports -quiet $pin_name]
  }
  if { $pin == "" || [get_nets -quiet -of_objects $pin] ni {"" NULL} } {
    puts "unannotated: $pin_name"
    incr n_unannot
  }
}
if { $n_unannot != 0 || ![regexp {Found 0 partially unannotated drivers} $annot] } {
  puts $annot
  fail "$n_unannot driven nets without parasitics"
}

# No register or output left without a constraint.
set unconstrained [capture {check_setup -verbose -unconstrained_endpoints -no_clock -loops}]
if { [string trim $unconstrained] != "" } {
  puts $unconstrained
  fail "check_setup is not clean"
}

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach s [list $setup $hold] {
  if { ![string is double -strict $s] || abs($s) > 1e-6 } {
    fail "no timed path (worst slack $s)"
  }
}

set rpt [open $::env(STA_REPORT) w]
puts $rpt [capture {report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3}]
puts $rpt [capture {report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3}]
puts $rpt [capture {report_check_types -max_slew -max_capacitance -max_fanout -violators}]
close $rpt

# sta's internal unit is the second.
puts [format "setup_slack_ns = %.4f" [expr {$setup * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {$hold * 1e9}]]
