# each corner's worst setup and hold slack after extraction, for flow/flow.tcl
set fh [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $fh "corner $corner"
  puts $fh [format "worst slack max %.3f" [worst_slack -corner $corner -max]]
  puts $fh [format "worst slack min %.3f" [worst_slack -corner $corner -min]]
}
close $fh
