# Worst setup and hold slack of the final slicer_ctrl at each corner, as 'name = number' lines,
# and the worst paths into REPORTS_DIR/slicer_ctrl_paths.rpt. The RC is the flow's extraction
# (6_final.spef, OpenRCX); the derate and the port budgets come with the flow's last SDC.
# Run by logic/flow.sh through the flow's 'make run', which sets the environment.
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

if {[llength [all_clocks]] != 1} {
    error "expected the one clock clk, found [llength [all_clocks]]"
}

# constraints as read: check_setup prints nothing when every endpoint and input is constrained
set setup_file $::env(REPORTS_DIR)/slicer_ctrl_check_setup.rpt
check_setup -verbose > $setup_file

set paths_file $::env(REPORTS_DIR)/slicer_ctrl_paths.rpt
file delete $paths_file
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$side]
        if {$slack > 1e29} {
            error "no $check path timed at the $corner corner"
        }
        puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
        report_checks -scenes $corner -path_delay $side -group_path_count 3 \
            -format full_clock_expanded -fields {slew cap fanout} >> $paths_file
    }
}
