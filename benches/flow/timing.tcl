# worst setup and hold slack of the routed design, one corner at a time
set results $::env(HULRC_RESULTS)
set platform $::env(HULRC_PLATFORM)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC's port budgets read the built tree. A set_load after the SPEF is
# timed wrongly until the SPEF is read again, so we read it once more.
set ::clock_tree_built 1
read_sdc $::env(HULRC_SDC)
read_spef $results/6_final.spef

foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        set paths [find_timing_paths -path_delay $side -scenes $corner -group_path_count 1 -sort_by_slack]
        if {[llength $paths] == 0} { error "no $check path at $corner" }
        set slack [sta::time_sta_ui [[lindex $paths 0] slack]]
        puts [format "slack_ns %s %s %.4f" $check $corner $slack]
    }
}
