# Worst slack at each corner

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [worst_slack -corner $corner -$side]
        puts [format "worst_slack %s %s %.4f" $corner $check $slack]
    }
}
