# WORST SLACK AT EACH CORNER
# The stock report gives one worst over all corners, so each corner is written here from the
# same session, on the extracted parasitics.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    puts $report [format "worst slack %s %s %.4f" $corner $side [worst_slack -corner $corner -$side]]
  }
}
close $report
