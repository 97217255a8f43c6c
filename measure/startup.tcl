lappend auto_path [file dirname [file normalize [info script]]]
package require phase

phase::main startup {
    set folder [dict get [phase::arguments $argv {}] folder]
    set waves [phase::read_waves [file join $folder waves.txt]]
    set schedule [phase::read_schedule [file join $folder schedule.txt]]
    if {![dict exists $schedule supply]} {
        error "the schedule has no 'supply' line"
    }
    lassign [dict get $schedule supply] supplyName final
    set period [dict get $schedule period]
    set threshold [dict get $schedule threshold]
    set times [phase::vector $waves time]

    # supply at 90 percent
    set level [expr {0.9 * $final}]
    set supply [phase::vector $waves $supplyName]
    if {[lindex $supply 0] >= $level} {
        set ready [lindex $times 0]
    } else {
        set ready [lindex [phase::rises [phase::crossings $times $supply $level]] 0]
        if {$ready eq ""} {
            error "$supplyName never reaches 90% of $final"
        }
    }

    # phase of every out pulse after that
    set rises [phase::rises [phase::crossings $times [phase::vector $waves v(lo_ip)] $threshold]]
    set centres {}
    set phases {}
    foreach pulse [phase::pulses [phase::crossings $times [phase::vector $waves v(out)] $threshold]] {
        set centre [lindex $pulse 0]
        if {$centre >= $ready} {
            lappend centres $centre
            lappend phases [phase::angle $centre [phase::reference $rises $centre $period v(lo_ip)] $period]
        }
    }
    if {[llength $centres] < 8} {
        error "[llength $centres] out pulses after the supply reaches 90%, at least 8 are needed"
    }

    # The last four are averaged as offsets from the last one, so a settled
    # phase near 0 degrees does not average to 180.
    set last [lindex $phases end]
    set offsets {}
    foreach value [lrange $phases end-3 end] {
        lappend offsets [phase::wrap180 [expr {$value - $last}]]
    }
    set spread [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]}]
    if {$spread > 1.0} {
        error [format "last 4 out pulses spread by %.3f degrees, not settled" $spread]
    }
    set settled [expr {$last + [tcl::mathop::+ {*}$offsets] / 4.0}]

    set settle 0.0
    foreach centre $centres value $phases {
        if {abs([phase::wrap180 [expr {$value - $settled}]]) > 1.0} {
            set settle [expr {($centre - $ready) * 1e9}]
        }
    }
    phase::figure settle_ns $settle
}
