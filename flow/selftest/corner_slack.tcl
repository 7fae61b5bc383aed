# The stock metrics give one worst slack over all corners, so each corner's own is added.
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  utl::metric_float "timing__setup__ws__corner:$corner" \
    [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
  utl::metric_float "timing__hold__ws__corner:$corner" \
    [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
}
