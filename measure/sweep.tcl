lappend auto_path [file dirname [file normalize [info script]]]
package require phase

phase::main sweep {
    set options [phase::arguments $argv --table]
    set folder [dict get $options folder]
    set waves [phase::read_waves [file join $folder waves.txt]]
    set schedule [phase::read_schedule [file join $folder schedule.txt]]
    set results [phase::measure $waves $schedule]
    phase::distinct_labels $results

    set phases {}
    foreach result $results {
        lappend phases [dict get $result phase_deg]
    }
    lassign [phase::steps $phases] steps largest

    # CSV for the model
    if {[dict exists $options --table]} {
        set table [open [dict get $options --table] w]
        puts $table code,phase_deg,duty_pct
        foreach result $results {
            puts $table [format %d,%.4f,%.4f [dict get $result label] \
                [dict get $result phase_deg] [dict get $result duty_pct]]
        }
        close $table
    }

    # FIGURES
    foreach result $results step [linsert $steps 0 ""] {
        set label [dict get $result label]
        phase::figure phase_deg_$label [dict get $result phase_deg]
        phase::figure duty_pct_$label [dict get $result duty_pct]
        if {$step ne ""} {
            phase::figure step_deg_$label $step
        }
    }
    phase::figure max_step_deg $largest
    phase::figure mean_step_deg [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}]
}
