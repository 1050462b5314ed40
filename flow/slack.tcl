# Worst setup and hold slack at each corner, after the flow's final extraction
set out [open $::env(REPORTS_DIR)/6_slack.txt w]
foreach corner $::env(CORNERS) {
  puts $out "$corner setup [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $out "$corner hold [format %.4f [sta::worst_slack -min -corner $corner]]"
}
close $out
