lappend auto_path [file dirname [file normalize [info script]]]
package require phase

# Held codes, one waves file each, measured in the same window. The mean step
# between two listed codes is their phase difference over the codes between.
phase::main law {
    set folder [dict get [phase::arguments $argv {}] folder]
    set schedule [phase::read_schedule [file join $folder schedule.txt]]
    set codes [split [string trim [phase::slurp [file join $folder codes.txt] codes]]]
    if {[llength $codes] < 2} {
        error "codes.txt lists [llength $codes] codes, at least 2 are needed"
    }

    set phases {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 64} {
            error "code '$code' is not an integer from 0 to 64"
        }
        set waves [phase::read_waves [file join $folder waves_$code]]
        set result [lindex [phase::measure $waves $schedule] 0]
        lappend phases [dict get $result phase_deg]
        phase::figure phase_deg_$code [dict get $result phase_deg]
        phase::figure duty_pct_$code [dict get $result duty_pct]
    }

    # LAW AGAINST THE STRAIGHT LINE
    set first [lindex $phases 0]
    set largest 0.0
    set bow 0.0
    set previous ""
    foreach code $codes phase $phases {
        set relative [expr {$phase - $first}]
        if {$code > 0} {
            set relative [phase::wrap360 $relative]
            if {$relative > 270.0 && $code < 32} {
                set relative [expr {$relative - 360.0}]
            }
        }
        set deviation [expr {$relative - 90.0 * $code / 64.0}]
        phase::figure deviation_deg_$code $deviation
        if {abs($deviation) > abs($bow)} {
            set bow $deviation
        }
        if {$previous ne ""} {
            lassign $previous lastCode lastRelative
            if {$code <= $lastCode} {
                error "codes must rise, $code follows $lastCode"
            }
            set step [expr {($relative - $lastRelative) / ($code - $lastCode)}]
            phase::figure step_deg_$code $step
            set largest [expr {max($largest, $step)}]
        }
        set previous [list $code $relative]
    }
    phase::figure max_step_deg $largest
    phase::figure bow_deg $bow
}
