# Worst setup and hold slack of the routed badge_cal over the slow and fast
# corners (5% derate from the SDC), and its route and antenna violations.
# Run by flow/run.sh: openroad -exit -no_init flow/report.tcl
set results $::env(BADGE_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(BADGE_ROOT)/flow/constraint.sdc
# en clears the registers asynchronously: time recovery and removal too.
set sta_recovery_removal_checks_enabled 1

foreach corner {slow fast} {
    foreach side {max min} {
        # Paths come group by group: take the least slack of all of them.
        set worst ""
        foreach path [find_timing_paths -path_delay $side -corner $corner -group_path_count 1000 -sort_by_slack] {
            set slack [get_property $path slack]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
        if {$worst eq ""} {
            puts "slack $corner $side none"
        } else {
            puts "slack $corner $side [format %.4f $worst]"
        }
    }
}
report_checks -path_delay max -corner slow -digits 3
report_checks -path_delay min -corner fast -digits 3
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_cap_violations [sta::max_capacitance_violation_count]"
puts "antenna_violations [check_antennas]"
