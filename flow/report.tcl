define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# worst slack of each corner over every path group
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set worst {}
        foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
            set slack [get_property $path slack]
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
        if {$worst eq {}} {
            error "no $check path at the $corner corner"
        }
        puts "${check}_slack_ns $corner = [format %.4f $worst]"
    }
}
report_checks -path_delay min_max -scenes slow -format full_clock
report_checks -path_delay min_max -scenes fast -format full_clock

# load on the divided clock
report_net -scene slow -digits 4 divclk
