namespace eval modelcases {
    variable unit 3.75e-6
}

# Parameter file of the model: CURRENTS of the sample's units and LAW a list
# of code, phase and duty.
proc modelcases::write {path currents law} {
    set channel [open $path w]
    puts $channel "# model test case"
    set index 0
    foreach current $currents {
        puts $channel [format "unit %d %.6e" $index $current]
        incr index
    }
    foreach {code phase duty} $law {
        puts $channel [format "measured %d %.6f %.4f" $code $phase $duty]
    }
    close $channel
    return $path
}

proc modelcases::uniform {} {
    variable unit
    return [lrepeat 64 $unit]
}

# Every code measured: code 43 lands at TARGET degrees from code 0, codes 30
# to 63 step by STEP, and codes 0 to 30 share the rest evenly.
proc modelcases::landing {target step} {
    set law {}
    set at30 [expr {$target - 13 * $step}]
    for {set code 0} {$code < 64} {incr code} {
        if {$code <= 30} {
            set phase [expr {$at30 * $code / 30.0}]
        } else {
            set phase [expr {$target + ($code - 43) * $step}]
        }
        lappend law $code [expr {20.0 + $phase}] 50.0
    }
    return $law
}

# Codes 0 and 63 measured on a straight law, so the residuals are zero.
proc modelcases::ends {} {
    return [list 0 20.0 50.0 63 [expr {20.0 + 90.0 * 63 / 64}] 50.0]
}
