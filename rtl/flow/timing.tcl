# ----------------------------------------------------------------------
# timing.tcl           Routed decoder slack at each corner
# ----------------------------------------------------------------------
set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

set_propagated_clock [all_clocks]

# ---- Worst slack -------------------------------------------------------
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $delay]
        puts [format "slack %-4s %-5s %.4f" $corner $check [sta::time_sta_ui $slack]]
    }
}

# ---- Worst paths -------------------------------------------------------
foreach {corner delay} {slow max fast min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 3 \
        -fields {slew cap} -digits 3
}
