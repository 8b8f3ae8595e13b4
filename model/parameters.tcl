# Model parameters and real-time figures from the block runs' figures. The caller defines fail.

# Sink array from the figures of model/sink_fit.sp: each bit alone and full
# scale at a 2 V sink and TRIM 16, full scale at both trim ends and at 3 V
proc sink_parameters {sink} {
    set code0 [dict get $sink sink_code0]
    set full [dict get $sink sink_code63]
    if {!($full - $code0 > 0)} {
        fail "full scale $full A is not above code 0"
    }
    dict set fitted i_code0 $code0
    for {set index 0} {$index < 6} {incr index} {
        dict set fitted i_bit$index [expr {[dict get $sink sink_code[expr {1 << $index}]] - $code0}]
    }

    # the model scales the bits by 1 + trim_step (TRIM - 16), and the sink
    # current by 1 + sink_conductance (V - 2 V)
    dict set fitted trim_step [expr {([dict get $sink sink_trim31] - [dict get $sink sink_trim0]) / (31.0 * ($full - $code0))}]
    dict set fitted sink_conductance [expr {([dict get $sink sink_full_3v] / $full - 1.0) / (3.0 - 2.0)}]
    return $fitted
}

# Residuals, charge ratio, TSKIP and timeouts of one real-time pulse and of
# the 1,000-pulse train. The signed figures are in the model's sense of v_dl
# (EB side minus the R_S side), the opposite of the pulse bench's vdl, so
# compare magnitudes.
proc pulse_figures {single train} {
    if {[dict get $train pulses] != 1000} {
        fail "the pulse train fired [dict get $train pulses] pulses"
    }
    if {[dict get $single tskip] != [dict get $train tskip]} {
        fail "TSKIP [dict get $single tskip] in the pulse and [dict get $train tskip] in the train"
    }
    set first [dict get $single residual_first_mv]
    set last [dict get $train vdl_last_end_mv]
    return [join [list \
        [format "residual_realtime_mv = %.5f" [expr {abs($first)}]] \
        [format "residual_realtime_signed_mv = %.5f" $first] \
        [format "residual_1000_mv = %.5f" [expr {abs($last)}]] \
        [format "residual_1000_signed_mv = %.5f" $last] \
        [format "vdl_after_train_mv = %.5f" [dict get $train vdl_after_train_mv]] \
        [format "charge_ratio_realtime = %.6f" [dict get $single charge_ratio_first]] \
        "tskip = [dict get $single tskip]" \
        "timeouts = [expr {[dict get $single timeouts] + [dict get $train timeouts]}]"] \n]
}
