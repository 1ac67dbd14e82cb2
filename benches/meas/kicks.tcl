source [file join [file dirname [info script]] trace.tcl]

namespace eval meas {
    # the kick devices start to conduct near 0.4 V, and a running kick node sits below 0.1 V
    variable kick_high 0.4
    variable kick_low 0.2
}

# Kick pulses on the kick node from t0 to t1: each rise above kick_high counts once, and
# the count is armed again only once the node has fallen below kick_low, so that ripple
# near the upper level is not counted twice. A node already high at t0 is one pulse.
proc meas::kicks {times values t0 t1 {what trace}} {
    variable kick_high
    variable kick_low
    lassign [window $times $values $t0 $t1 $what] window_times window_values

    set count 0
    set armed 1
    foreach value $window_values {
        if {$armed && $value > $kick_high} {
            incr count
            set armed 0
        } elseif {!$armed && $value < $kick_low} {
            set armed 1
        }
    }
    return $count
}
