define_corners slow fast
foreach lib $env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_verilog $env(RESULTS_DIR)/6_final.v
link_design sequencer
read_spef $env(RESULTS_DIR)/6_final.spef
read_sdc $env(RESULTS_DIR)/6_final.sdc

# WORST PATHS
# Setup takes the recovery checks too, and hold the removal checks.
set ends [list all {} i_controls [get_ports {TAPI[*] SELI RDI RSTI}] q_controls [get_ports {TAPQ[*] SELQ RDQ RSTQ}]]
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        foreach {group pins} $ends {
            set to [expr {$group eq "all" ? {} : [list -to $pins]}]
            foreach path [find_timing_paths -path_delay $delay -scenes $corner {*}$to -sort_by_slack \
                    -group_path_count 1] {
                puts [format "slack %s %s %s %.4f %s" $group $corner $check [get_property $path slack] \
                    [get_full_name [get_property $path endpoint]]]
            }
        }
    }
}
