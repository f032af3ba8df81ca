# WORST SLACK AT EACH CORNER
set handle [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
foreach corner $::env(CORNERS) {
    puts $handle [format "%s setup %.4f" $corner [worst_slack -max -corner $corner]]
    puts $handle [format "%s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
close $handle
