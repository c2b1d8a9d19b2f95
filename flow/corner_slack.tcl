# Worst slack at each corner

# report_worst_slack takes no corner, so read each corner's worst setup and hold slack
# from the timer, then give the worst paths behind them.
set report_path $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report_path w]
foreach name [sta::scenes] {
  set scene [sta::find_scene $name]
  set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
  set hold [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
  puts $stream [format "%s setup %.4f hold %.4f" $name $setup $hold]
}
close $stream

foreach name [sta::scenes] {
  report_checks -path_delay max -scenes $name -format full_clock_expanded >> $report_path
  report_checks -path_delay min -scenes $name -format full_clock_expanded >> $report_path
}
puts "Wrote $report_path"
