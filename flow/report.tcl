# The routed search (6_final.odb of flow/run.sh) timed and its power estimated, in one OpenROAD session:
# the flow's slow and fast corners (flow/config.mk) and the typical one for power, the flow's own RCX
# extraction (6_final.spef) at each, and flow/constraint.sdc with the tree built. Prints lines for
# flow/figures.py:
#   slack CORNER setup|hold VALUE   worst slack (ns) of each corner; setup includes recovery and the bounds
#   power CORNER VALUE              total power (W), default activity set below
#   antenna VALUE                   nets that break the antenna rule
# Environment: FLOW_RESULTS (the flow's results folder), SEARCH_SDC, SLOW_LIB_FILES, FAST_LIB_FILES, TYP_LIB_FILES.
set results $::env(FLOW_RESULTS)
define_corners slow fast typ
foreach corner {slow fast typ} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $results/6_final.odb
foreach corner {slow fast typ} {
    read_spef -corner $corner $results/6_final.spef
}
set ::clock_tree_built 1
source $::env(SEARCH_SDC)

# Activity: each data input toggles on one clock in ten (OpenSTA's default, stated here); the clock twice a
# period. The search's inputs change far more rarely (a flag at most once a wait), so this is an upper bound.
set_power_activity -input -activity 0.1

foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack]
        if {[llength $paths] == 0} {
            puts "slack $corner $check none"
        } else {
            puts "slack $corner $check [sta::format_time [[lindex $paths 0] slack] 4]"
        }
    }
}
foreach corner {typ slow fast} {
    report_power -scene $corner
    set total [lindex [sta::design_power [sta::find_scene $corner]] 3]
    puts "power $corner [format %.6g $total]"
}
set nets [check_antennas]
puts "antenna $nets"
