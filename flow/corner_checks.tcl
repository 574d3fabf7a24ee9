# ----------------------------------------------------------------------
# corner_checks.tcl
# Worst setup and hold paths at each corner
# ----------------------------------------------------------------------
# The finish report gives the worst paths over all corners together, so the
# same checks are written once for each corner, in the same format.
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set handle [open $filename a]
        puts $handle "\n[string repeat = 74]"
        puts $handle "finish report_checks -path_delay $delay -scenes $corner"
        puts $handle [string repeat - 74]
        close $handle
        report_checks -path_delay $delay -scenes $corner -digits 4 \
            -format full_clock_expanded >> $filename
    }
}
