package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases make_cases.tcl]

# HELPERS

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] law-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One waves file a held code, out centred PHASE degrees after the lo_ip rise,
# measured in the window of cycles 2 to 3.
proc held {name points} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set codes {}
    foreach {code phase} $points {
        cases::write_waves [file join $folder waves_$code] 5e-9 [list \
            v(lo_ip) [list cases::level [cases::train 90 50 0 5]] \
            v(out) [list cases::level [cases::train $phase 50 0 4]]]
        lappend codes $code
    }
    cases::write [file join $folder codes.txt] "[join $codes \n]\n"
    cases::write [file join $folder schedule.txt] "period 1e-9\nthreshold 0.6\nwindow 0 2e-9 3e-9\n"
    return $folder
}

proc law {folder} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root measure law.tcl] $folder 2>@1} output options]} {
        set status 1
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\S+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            lappend figures error $line
        }
    }
    return [list $status $figures]
}

proc pick {result names} {
    lassign $result status figures
    set picked [list $status]
    foreach name $names {
        lappend picked [expr {[dict exists $figures $name] ? [dict get $figures $name] : "missing"}]
    }
    return $picked
}

proc near {expected actual} {
    foreach want $expected have $actual {
        if {[string is double -strict $want] && [string is double -strict $have]} {
            if {abs($want - $have) > 1e-3} {
                return 0
            }
        } elseif {$want ne $have} {
            return 0
        }
    }
    return [expr {[llength $expected] == [llength $actual]}]
}
customMatch near near

# KNOWN LAWS

test law-1.1 {steps of 1.375 then 1.5 degrees} -body {
    pick [law [held law-1.1 {0 100.0 16 122.0 32 146.0}]] {step_deg_16 step_deg_32 max_step_deg bow_deg deviation_deg_16}
} -match near -result {0 1.375 1.5 1.5 1.0 -0.5}

test law-1.2 {steps of 1.5 then 1.3125 degrees} -body {
    pick [law [held law-1.2 {0 100.0 16 124.0 32 145.0}]] {step_deg_16 step_deg_32 max_step_deg bow_deg deviation_deg_16}
} -match near -result {0 1.5 1.3125 1.5 1.5 1.5}

test law-1.3 {law through 360 degrees} -body {
    pick [law [held law-1.3 {0 350.0 16 12.0 64 80.0}]] {step_deg_16 step_deg_64 max_step_deg bow_deg}
} -match near -result {0 1.375 1.41667 1.41667 -0.5}

test law-1.4 {code 64 is a full quadrant from code 0} -body {
    pick [law [held law-1.4 {0 20.0 64 110.0}]] {step_deg_64 deviation_deg_64}
} -match near -result {0 1.40625 0.0}

# BAD INPUT

test law-2.1 {missing waves file} -body {
    set folder [held law-2.1 {0 100.0 16 122.0}]
    file delete [file join $folder waves_16]
    lassign [law $folder] status figures
    list $status [string match "*waves file*waves_16 is missing*" $figures]
} -result {1 1}

test law-2.2 {code that is not a number} -body {
    set folder [held law-2.2 {0 100.0 16 122.0}]
    cases::write [file join $folder codes.txt] "0\nsixteen\n"
    lassign [law $folder] status figures
    list $status [string match "*code 'sixteen' is not an integer from 0 to 64*" $figures]
} -result {1 1}

test law-2.3 {codes out of order} -body {
    lassign [law [held law-2.3 {16 122.0 0 100.0}]] status figures
    list $status [string match "*codes must rise, 0 follows 16*" $figures]
} -result {1 1}

test law-2.4 {one code only} -body {
    lassign [law [held law-2.4 {0 100.0}]] status figures
    list $status [string match "*lists 1 codes, at least 2 are needed*" $figures]
} -result {1 1}

test law-2.5 {garbled waves file} -body {
    set folder [held law-2.5 {0 100.0 16 122.0}]
    cases::write [file join $folder waves_16] " time v(lo_ip) v(out)\n 0 0 0\n 1e-9 x 0\n"
    lassign [law $folder] status figures
    list $status [string match "*'x' is not a number*" $figures]
} -result {1 1}

file delete -force $scratch
cleanupTests
