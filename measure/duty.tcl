lappend auto_path [file dirname [file normalize [info script]]]
package require phase

phase::main duty {
    set folder [dict get [phase::arguments $argv {}] folder]
    set waves [phase::read_waves [file join $folder waves.txt]]
    set schedule [phase::read_schedule [file join $folder schedule.txt]]
    set results [phase::measure $waves $schedule]
    phase::distinct_labels $results

    foreach result $results {
        phase::figure duty_pct [dict get $result duty_pct]
        phase::figure phase_deg_[dict get $result label] [dict get $result phase_deg]
    }
}
