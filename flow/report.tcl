# worst path of each corner, setup and hold, with the derate of the constraints
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 \
      > $::env(REPORTS_DIR)/clkgen_${corner}_${delay}.rpt
  }
}
