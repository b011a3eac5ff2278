define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

# The derate is set again here, so that no copy of the SDC along the flow can lose it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# UNTIMED PORTS
# A port with no path reads as infinite slack, which must never pass as met.
set untimed 0
foreach port [get_ports *] {
    if { [get_property $port direction] ni {input output} } {
        continue
    }
    foreach check {slack_max slack_min} {
        if { [get_property $port $check] == "INF" } {
            puts "untimed: [get_full_name $port] has no $check"
            incr untimed
        }
    }
}

# WORST SLACK
foreach corner {slow fast} {
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $min_max]
        if { abs($slack) > 1e-3 } {
            puts "untimed: no $check path at the $corner corner"
            incr untimed
            continue
        }
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [expr { $slack * 1e9 }]]
    }
}

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3
    report_checks -corner $corner -path_delay min -group_path_count 3
}

puts "untimed_checks: $untimed"
