# ----------------------------------------------------------------------------
# corner_sta.tcl    Routed timing and leakage at one corner
# ----------------------------------------------------------------------------

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_RESULTS)/6_final.spef

report_parasitic_annotation
report_checks -path_delay min_max -format full_clock_expanded -digits 4

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc finite {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$name is not a finite number: $value"
    }
    return $value
}

set setup [finite setup_slack_ns [worst_slack -max]]
set hold  [finite hold_slack_ns  [worst_slack -min]]

# report_power prints watts, read back from its Total row
set power_file $::env(FLOW_REPORT)
report_power -digits 6 > $power_file
set leakage ""
set channel [open $power_file]
foreach line [split [read $channel] "\n"] {
    if {[lindex $line 0] eq "Total"} {
        set leakage [lindex $line 3]
    }
}
close $channel
set leakage [finite leakage_nw [expr {[finite leakage_w $leakage] * 1e9}]]

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f"  $hold]
puts [format "leakage_nw = %.3f"     $leakage]
