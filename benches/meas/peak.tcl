source [file join [file dirname [info script]] trace.tcl]

proc meas::peak {times values t0 t1 {what trace}} {
    lassign [window $times $values $t0 $t1 $what] window_times window_values
    tcl::mathfunc::max {*}$window_values
}

proc meas::valley {times values t0 t1 {what trace}} {
    lassign [window $times $values $t0 $t1 $what] window_times window_values
    tcl::mathfunc::min {*}$window_values
}

proc meas::peak_to_peak {times values t0 t1 {what trace}} {
    lassign [window $times $values $t0 $t1 $what] window_times window_values
    expr {[tcl::mathfunc::max {*}$window_values] - [tcl::mathfunc::min {*}$window_values]}
}

# Rise of a peak above its final value in percent of the final value. A trace that never
# passes its final value has no overshoot, and gives 0 rather than a negative figure.
proc meas::overshoot_pct {peak final {what trace}} {
    number $peak "peak of $what"
    number $final "final value of $what"
    if {$final <= 0} {
        error "meas: the final value of $what is $final, not above 0"
    }
    expr {max($peak - $final, 0.0) / $final * 100}
}
