# worst setup and hold slack of each corner alone, on the final extraction
set file [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $file "corner $corner"
  foreach delay {max min} {
    puts $file [format "worst slack %s %.4f" $delay [sta::worst_slack -corner $corner -$delay]]
  }
}
close $file
