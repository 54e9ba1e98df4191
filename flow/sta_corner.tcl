# One corner loaded at a time in OpenSTA, on the routed netlist and its extracted parasitics.
# env: CORNER (slow, fast or typ), LIB, NETLIST, SPEF, SDC; for typ also VCD and VCD_SCOPE.
# slow and fast print <corner>_slack_ns, the worst of setup, recovery, hold and removal with the
# SDC's 5% derates; typ prints counter_uw from report_power with the VCD's switching activity.
foreach var {CORNER LIB NETLIST SPEF SDC} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { puts "error: $var not set"; exit 1 }
}
foreach var {LIB NETLIST SPEF SDC} {
    if {![file readable $::env($var)]} { puts "error: $var: cannot read $::env($var)"; exit 1 }
}
set corner $::env(CORNER)

# recovery and removal on the clear pins (en_s and rst_n releases): on, whatever the default
set sta_recovery_removal_checks_enabled 1

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design counter
read_spef $::env(SPEF)
# the flow's SDC as written after routing: the tree is built, clocks propagated, port delays on a
# reference register
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# every net must carry parasitics, and every endpoint a constraint
# (the tree's dummy loads, clkload*, drive no net and are the only drivers allowed to lack them)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set bare 0
foreach line [split $annotation "\n"] {
    if {![regexp {^\s+(\S+/\S+)$} $line -> name]} continue
    set pin [get_pins $name]
    if {[$pin net] eq "NULL"} continue
    puts "error: $name drives a net without parasitics"
    incr bare
}
if {![regexp {Found (\d+) unannotated drivers} $annotation]} { puts "error: no parasitic annotation report"; exit 1 }
if {$bare != 0} { exit 1 }
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set setup_report [string trim [sta::redirect_string_end]]
if {$setup_report ne ""} { puts $setup_report; puts "error: check_setup is not clean"; exit 1 }

proc worst {side} {
    set s [sta::worst_slack_cmd $side]
    # ns in the session's unit
    return [sta::time_sta_ui $s]
}

if {$corner eq "typ"} {
    foreach var {VCD VCD_SCOPE} {
        if {![info exists ::env($var)] || $::env($var) eq ""} { puts "error: $var not set"; exit 1 }
    }
    if {![file readable $::env(VCD)]} { puts "error: cannot read $::env(VCD)"; exit 1 }
    read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
    # every pin of the routed cells must take its activity from the VCD
    sta::redirect_string_begin
    report_activity_annotation
    set activity [sta::redirect_string_end]
    puts -nonewline $activity
    if {![regexp -line {^vcd\s+(\d+)} $activity -> from_vcd] || $from_vcd == 0
        || ![regexp -line {^unannotated\s+(\d+)} $activity -> bare] || $bare != 0} {
        puts "error: the VCD does not annotate every pin (scope $::env(VCD_SCOPE))"; exit 1
    }
    sta::redirect_string_begin
    report_power -digits 5
    set power [sta::redirect_string_end]
    puts -nonewline $power
    # the Total row: internal, switching, leakage and total power in W, then the percentage
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $power -> internal switching leakage total]
        || ![string is double -strict $total]} {
        puts "error: no total in report_power"; exit 1
    }
    puts [format "counter_uw = %.4f" [expr {$total * 1e6}]]
    exit 0
}

# en_s (en_sync[1]) clears guard, settled, ref_ok and valid: each clear pin must be timed from it,
# as recovery (late) and removal (early), or the constraint has lost them
set en_s_clk [get_pins -quiet {en_sync[1]*/CLK}]
set cleared [get_pins -quiet -of_objects [get_cells -quiet {guard[* settled* ref_ok* valid*}] -filter "lib_pin_name == RESET_B"]
if {[llength $en_s_clk] != 1 || [llength $cleared] < 4} {
    puts "error: en_sync\[1\] or the flops it clears not found in the netlist"; exit 1
}
foreach side {max min} check {recovery removal} {
    set ends [find_timing_paths -from $en_s_clk -to $cleared -path_delay $side \
                  -group_path_count 1000 -endpoint_path_count 1]
    set least 1e30
    set timed 0
    foreach end $ends {
        if {[$end check_role] ne $check} continue
        incr timed
        set least [expr {min($least, [sta::time_sta_ui [$end slack]])}]
    }
    if {$timed != [llength $cleared]} {
        puts "error: $check from en_s timed at $timed of [llength $cleared] clear pins"; exit 1
    }
    puts [format "%s: %s from en_s at %d clear pins, least slack %.4f ns" $corner $check $timed $least]
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -violators
set setup [worst max]
set hold [worst min]
puts [format "%s: worst late (setup, recovery, max delay) %.4f ns, early (hold, removal) %.4f ns" $corner $setup $hold]
puts [format "%s_slack_ns = %.4f" $corner [expr {min($setup, $hold)}]]
exit 0
