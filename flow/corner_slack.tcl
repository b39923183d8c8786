# Worst slack of each path group at each corner on its own, for flow/figures.py
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 \
    > $::env(REPORTS_DIR)/6_setup_slack_$corner.rpt
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 \
    > $::env(REPORTS_DIR)/6_hold_slack_$corner.rpt
}
