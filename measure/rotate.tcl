lappend auto_path [file dirname [file normalize [info script]]]
package require phase

phase::main rotate {
    set folder [dict get [phase::arguments $argv {}] folder]
    set waves [phase::read_waves [file join $folder waves.txt]]
    set schedule [phase::read_schedule [file join $folder schedule.txt]]
    set results [phase::measure $waves $schedule]

    # reference window
    set reference ""
    foreach result $results {
        set label [dict get $result label]
        if {$label < 0 || $label > 7} {
            error "window label $label is outside 0 to 7"
        }
        if {$label == 0 && $reference eq ""} {
            set reference [dict get $result phase_deg]
        }
    }
    if {$reference eq ""} {
        error "no window labelled 0 to serve as the reference"
    }

    set worst 0.0
    set lines {}
    foreach result $results {
        set label [dict get $result label]
        set relative [expr {[dict get $result phase_deg] - $reference}]
        set worst [expr {max($worst, abs([phase::wrap180 [expr {$relative - 45.0 * $label}]]))}]
        lappend lines rotate_phase_deg_$label [phase::wrap360 $relative]
    }

    phase::figure phase_error_deg $worst
    foreach {name value} $lines {
        phase::figure $name $value
    }
}
