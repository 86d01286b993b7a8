foreach corner $::env(CORNERS) {
  # run after the flow's final report: parasitics of the routed layout read, clocks
  # propagated; this OpenSTA calls each corner a scene, and its worst slack covers the
  # clock group and the asynchronous one (recovery and removal at the reset pins)
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $min_max]]
    puts [format "ocova corner %s %s worst slack %.4f ns" $corner $check $slack]
  }
}
