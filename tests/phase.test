package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require phase
source [file join $root tests cases make_cases.tcl]

# HELPERS

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] phase-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Numbers agree within 1e-3, which is 0.001 degree, percent or ns here.
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {[llength $want] > 1} {
            if {![near $want $have]} {
                return 0
            }
        } elseif {[string is double -strict $want] && [string is double -strict $have]} {
            if {abs($want - $have) > 1e-3} {
                return 0
            }
        } elseif {$want ne $have} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Runs a measure script in its own tclsh and returns {status stdout stderr}.
proc run {script args} {
    set outPath [file join $::scratch stdout.txt]
    set errPath [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root measure $script] {*}$args >$outPath 2>$errPath} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    return [list $status [slurp $outPath] [string trim [slurp $errPath]]]
}

# Flat name/value list from a script's stdout. Any other line is an error.
proc figures {text} {
    set result {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        lappend result $name $value
    }
    return $result
}

proc summary {results} {
    set flat {}
    foreach result $results {
        lappend flat [dict get $result label] [dict get $result phase_deg] [dict get $result duty_pct]
    }
    return $flat
}

proc measure_folder {folder args} {
    set waves [phase::read_waves [file join $folder waves.txt]]
    set schedule [phase::read_schedule [file join $folder schedule.txt]]
    return [summary [phase::measure $waves $schedule {*}$args]]
}

proc ngspice_case {folder} {
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b [file join $::root tests cases format.cir] >ngspice.log 2>@1
    } finally {
        cd $here
    }
    file copy -force [file join $::root tests cases format.schedule] [file join $folder schedule.txt]
}

proc garble {folder line} {
    set path [file join $folder waves.txt]
    set lines [split [string trimright [slurp $path] \n] \n]
    set middle [expr {[llength $lines] / 2}]
    if {$line eq "short"} {
        lset lines $middle [lrange [lindex $lines $middle] 0 end-1]
    } else {
        set lines [linsert $lines $middle $line]
    }
    cases::write $path "[join $lines \n]\n"
    return [expr {$middle + 1}]
}

# Waves of period 4 and threshold 0.5 given sample by sample.
proc small {ref out} {
    return [dict create time {0 1 2 3 4 5 6 7 8} v(lo_ip) $ref v(out) $out]
}
set smallSchedule {period 4.0 threshold 0.5 windows {{0 0.0 4.0}}}

set header " time            v(lo_ip)        v(out)\n"

# WAVES FILE

test waves-1.1 {ngspice layout with leading and trailing spaces} -body {
    set path [file join [folder waves-1.1] waves.txt]
    cases::write $path "$header 0.00000000e+00  1.20000000e+00 -3.50000000e-03 \n 1.00000000e-12  1.10000000e+00  2.00000000e-01 \n\n"
    set waves [phase::read_waves $path]
    list [dict keys $waves] [dict get $waves time] [dict get $waves v(out)]
} -result {{time v(lo_ip) v(out)} {0.0 1e-12} {-0.0035 0.2}}

test waves-1.2 {output of the ngspice deck in tests/cases} -body {
    set folder [folder waves-1.2]
    ngspice_case $folder
    set waves [phase::read_waves [file join $folder waves.txt]]
    list [dict keys $waves] [lindex [dict get $waves v(vdd)] end]
} -result {{time v(lo_ip) v(out) v(vdd)} 1.2}

test waves-2.1 {missing file} -body {
    phase::read_waves [file join $scratch nowhere waves.txt]
} -returnCodes error -match glob -result {waves file */nowhere/waves.txt is missing}

test waves-2.2 {empty file has no header} -body {
    set path [file join [folder waves-2.2] waves.txt]
    cases::write $path ""
    phase::read_waves $path
} -returnCodes error -match glob -result {*waves.txt: no header line}

test waves-2.3 {numbers where the header belongs} -body {
    set path [file join [folder waves-2.3] waves.txt]
    cases::write $path " 0.0 1.0 0.0\n 1.0 1.0 0.0\n"
    phase::read_waves $path
} -returnCodes error -match glob -result {*waves.txt line 1: no header line starting with 'time'}

test waves-2.4 {text line in the middle} -body {
    set folder [folder waves-2.4]
    cases::sequence $folder {{1 97.3 50}}
    set line [garble $folder "Warning: singular matrix detected"]
    catch {phase::read_waves [file join $folder waves.txt]} message
    string match "*waves.txt line $line field 1: 'Warning:' is not a number" $message
} -result 1

test waves-2.5 {short row} -body {
    set folder [folder waves-2.5]
    cases::sequence $folder {{1 97.3 50}}
    set line [garble $folder short]
    catch {phase::read_waves [file join $folder waves.txt]} message
    string match "*waves.txt line $line: 3 fields where the header has 4" $message
} -result 1

test waves-2.6 {nan field} -body {
    set path [file join [folder waves-2.6] waves.txt]
    cases::write $path "$header 0.0 1.2 0.0\n 1e-12 nan 0.0\n"
    phase::read_waves $path
} -returnCodes error -match glob -result {*line 3 field 2: 'nan' is not a number}

test waves-2.7 {infinite field} -body {
    set path [file join [folder waves-2.7] waves.txt]
    cases::write $path "$header 0.0 1.2 0.0\n 1e-12 1.2 1e999\n"
    phase::read_waves $path
} -returnCodes error -match glob -result {*line 3 field 3: '1e999' is not finite}

test waves-2.8 {repeated time} -body {
    set path [file join [folder waves-2.8] waves.txt]
    cases::write $path "$header 0.0 1.2 0.0\n 1e-12 1.2 0.0\n 1e-12 1.2 0.0\n"
    phase::read_waves $path
} -returnCodes error -match glob -result {*line 4: time 1e-12 does not increase}

test waves-2.9 {single row} -body {
    set path [file join [folder waves-2.9] waves.txt]
    cases::write $path "$header 0.0 1.2 0.0\n"
    phase::read_waves $path
} -returnCodes error -match glob -result {*waves.txt: fewer than 2 data rows}

test waves-2.10 {unbalanced brace} -body {
    set path [file join [folder waves-2.10] waves.txt]
    cases::write $path "$header 0.0 1.2 0.0\n 1e-12 \x7b1.2 0.0\n"
    phase::read_waves $path
} -returnCodes error -match glob -result {*line 3: cannot split*}

# SCHEDULE FILE

test schedule-1.1 {comments, blank lines and windows} -body {
    set path [file join [folder schedule-1.1] schedule.txt]
    cases::write $path "# sweep\nperiod 8.333333e-10\n\n  threshold 0.6\nwindow 0 1e-9 2e-9\nwindow 1 2e-9 3e-9\n"
    set schedule [phase::read_schedule $path]
    list [dict get $schedule period] [dict get $schedule threshold] [dict get $schedule windows]
} -result {8.333333e-10 0.6 {{0 1e-9 2e-9} {1 2e-9 3e-9}}}

test schedule-1.2 {supply line and no windows} -body {
    set path [file join [folder schedule-1.2] schedule.txt]
    cases::write $path "period 1e-9\nthreshold 0.6\nsupply v(vdd) 1.2\n"
    set schedule [phase::read_schedule $path]
    list [dict get $schedule supply] [dict get $schedule windows]
} -result {{v(vdd) 1.2} {}}

test schedule-1.3 {leading zeros are decimal} -body {
    set path [file join [folder schedule-1.3] schedule.txt]
    cases::write $path "period 010e-10\nthreshold 0.6\nwindow 010 09e-10 012e-10\n"
    set schedule [phase::read_schedule $path]
    list [dict get $schedule period] [dict get $schedule windows]
} -result {1e-9 {{10 9e-10 1.2e-9}}}

foreach {name text message} {
    2.1 "period 1e-9\nthreshold 0.6\nwindow 0 1e-9 2e-9\nhold 3\n" "line 4: unknown keyword 'hold'"
    2.2 "threshold 0.6\nwindow 0 1e-9 2e-9\n" "no 'period' line"
    2.3 "period 1e-9\nwindow 0 1e-9 2e-9\n" "no 'threshold' line"
    2.4 "period 1e-9\nthreshold 0,6\n" "line 2: '0,6' is not a number"
    2.5 "period 1e-9\nthreshold 0.6\nwindow 0 2e-9 2e-9\n" "line 3: window 0 ends at or before its start"
    2.6 "period 1e-9\nthreshold 0.6\nwindow 0 3e-9 2e-9\n" "line 3: window 0 ends at or before its start"
    2.7 "period 1e-9\nthreshold 0.6\nwindow a 1e-9 2e-9\n" "line 3: window label 'a' is not an integer"
    2.8 "period 1e-9\nthreshold 0.6\nwindow 0 1e-9 3e-9\nwindow 1 2e-9 4e-9\n" "line 4: window 1 starts before the previous window ends"
    2.9 "period 1e-9 2e-9\nthreshold 0.6\n" "line 1: 'period' takes one value"
    2.10 "period -1e-9\nthreshold 0.6\n" "period must be positive"
    2.11 "period 1e-9\nperiod 1e-9\nthreshold 0.6\n" "line 2: second 'period' line"
    2.12 "period 1e-9\nthreshold 0.6\nwindow 0 1e-9\n" "line 3: 'window' takes a label, a start and an end"
    2.14 "period 1e-9\nthreshold 0.6\nalign 1e-9\n" "line 3: 'align' takes a start and an end"
    2.15 "period 1e-9\nthreshold 0.6\nalign 1e-9 2e-9\nalign 1e-9 2e-9\n" "line 4: second 'align' line"
    2.16 "period 1e-9\nthreshold 0.6\nalign 2e-9 1e-9\n" "line 3: align window ends at or before its start"
} {
    test schedule-$name "schedule error: $message" -body {
        set path [file join [folder schedule-$name] schedule.txt]
        cases::write $path $text
        phase::read_schedule $path
    } -returnCodes error -match glob -result "*schedule.txt*$message"
}

test schedule-1.4 {align line} -body {
    set path [file join [folder schedule-1.4] schedule.txt]
    cases::write $path "period 1e-9\nthreshold 0.6\nalign 0.875e-9 1.875e-9\nwindow 0 1.875e-9 2.875e-9\n"
    dict get [phase::read_schedule $path] align
} -result {8.75e-10 1.875e-9}

test schedule-2.13 {missing file} -body {
    phase::read_schedule [file join $scratch nowhere schedule.txt]
} -returnCodes error -match glob -result {schedule file */nowhere/schedule.txt is missing}

# CROSSINGS AND PULSES

test crossings-1.1 {interpolated on unequal slopes} -body {
    phase::crossings {0 1 3 4 5} {0 2 0 0 1} 0.5
} -match near -result {{0.25 rise} {2.5 fall} {4.5 rise}}

test crossings-1.2 {sample on the threshold} -body {
    phase::crossings {0 1 2 3} {0 0.5 1 0} 0.5
} -match near -result {{1.0 rise} {2.5 fall}}

test crossings-1.3 {lengths differ} -body {
    phase::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -result {3 times against 2 values}

test pulses-1.1 {centre and width, cut pulses dropped} -body {
    phase::pulses {{1 fall} {2 rise} {3 fall} {5 rise} {9 fall} {10 rise}}
} -match near -result {{2.5 1.0} {7.0 4.0}}

test pulses-2.1 {two rises in a row} -body {
    phase::pulses {{2 rise} {3 fall} {5 rise} {6 rise} {7 fall}}
} -returnCodes error -result {two rises in a row at 5 and 6}

test pulses-2.2 {two falls in a row} -body {
    phase::pulses {{2 rise} {3 fall} {4 fall}}
} -returnCodes error -result {two falls in a row at 3 and 4}

test pulses-2.3 {fall before its rise} -body {
    phase::pulses {{2 rise} {1.5 fall}}
} -returnCodes error -result {fall at 1.5 comes before the rise at 2}

test pulses-2.4 {fall at its rise} -body {
    phase::pulses {{2 rise} {2 fall}}
} -returnCodes error -result {fall at 2 is not after its rise at 2}

# MEASUREMENT

test measure-1.1 {pulse centre against the rise before it} -body {
    summary [phase::measure [small {0 1 1 0 0 1 1 0 0} {0 0 1 1 0 0 0 0 0}] $smallSchedule]
} -match near -result {0 180.0 50.0}

test measure-1.2 {97.3 then 151.9 degrees} -body {
    set folder [folder measure-1.2]
    cases::sequence $folder {{1 97.3 50} {2 151.9 40}}
    measure_folder $folder
} -match near -result {1 97.3 50.0 2 151.9 40.0}

test measure-1.3 {151.9 then 97.3 degrees} -body {
    set folder [folder measure-1.3]
    cases::sequence $folder {{1 151.9 40} {2 97.3 50}}
    measure_folder $folder
} -match near -result {1 151.9 40.0 2 97.3 50.0}

test measure-1.4 {named signals} -body {
    set folder [folder measure-1.4]
    cases::sequence $folder {{1 151.9 40} {2 97.3 50}}
    measure_folder $folder -sig v(lo_ip) -ref v(lo_ip)
} -match near -result {1 90.0 50.0 2 90.0 50.0}

test measure-1.5 {phase just under 360 stays below 360} -body {
    set folder [folder measure-1.5]
    cases::sequence $folder {{1 -0.2 50} {2 0.2 50}}
    measure_folder $folder
} -match near -result {1 359.8 50.0 2 0.2 50.0}

test measure-1.6 {first pulse of a window that holds two phases} -body {
    set folder [folder measure-1.6]
    cases::sequence $folder {{1 151.9 40} {2 97.3 50}}
    cases::write [file join $folder schedule.txt] "period 1e-9\nthreshold 0.6\nwindow 0 1e-9 8e-9\n"
    measure_folder $folder
} -match near -result {0 151.9 40.0}

# Pulses centred on a window boundary, as at ff where the output sits near
# 0 degrees. Each window is one period, abutting the next.
proc boundary_case {name phases} {
    set folder [folder $name]
    set segments {}
    set label 0
    foreach phase $phases {
        lappend segments [list $label $phase 50]
        incr label
    }
    cases::sequence $folder $segments
    set schedule "period 1e-9\nthreshold 0.6\n"
    set label 0
    foreach phase $phases {
        set start [expr {4 * $label + 2}]
        append schedule "window $label ${start}e-9 [expr {$start + 1}]e-9\n"
        incr label
    }
    cases::write [file join $folder schedule.txt] $schedule
    return $folder
}

test measure-1.7 {just after the window start, then just before it} -body {
    measure_folder [boundary_case measure-1.7 {0.05 -0.3}]
} -match near -result {0 0.05 50.0 1 359.7 50.0}

test measure-1.8 {just before the window start, then just after it} -body {
    measure_folder [boundary_case measure-1.8 {-0.3 0.05}]
} -match near -result {0 359.7 50.0 1 0.05 50.0}

test measure-1.9 {pulse centred on the end of one window and the start of the next} -body {
    set folder [folder measure-1.9]
    cases::sequence $folder {{0 0.0 40}}
    cases::write [file join $folder schedule.txt] "period 1e-9\nthreshold 0.6\nwindow 0 1e-9 2e-9\nwindow 1 2e-9 3e-9\n"
    measure_folder $folder
} -match near -result {0 0.0 40.0 1 0.0 40.0}

# Output delays past the window end, as with a slow corner at 2.0 GHz. The
# reference pulse sits in cycle 1 and label k in cycle k + 2; each pulse is
# given by its delay from the start of its own cycle.
proc align_case {name reference delays {align 1}} {
    set folder [folder $name]
    set period $cases::period
    set out [list [list [expr {(1 + $reference / 360.0) * $period}] [expr {$period / 2}]]]
    set schedule "period $period\nthreshold 0.6\n"
    if {$align} {
        append schedule "align [expr {0.875 * $period}] [expr {1.875 * $period}]\n"
    }
    set cycle 2
    set label 0
    foreach delay $delays {
        lappend out [list [expr {($cycle + $delay / 360.0) * $period}] [expr {$period / 2}]]
        append schedule "window $label [expr {($cycle - 0.125) * $period}] [expr {($cycle + 0.875) * $period}]\n"
        incr cycle
        incr label
    }
    set stop [expr {($cycle + 2) * $period}]
    cases::write_waves [file join $folder waves.txt] $stop [list \
        v(lo_ip) [list cases::level [cases::train 90 50 0 [expr {$cycle + 2}]]] \
        v(out) [list cases::level $out]]
    cases::write [file join $folder schedule.txt] $schedule
    return $folder
}

test measure-3.1 {aligned windows read delays past the window end} -body {
    measure_folder [align_case measure-3.1 300 {300 330 359 380}]
} -match near -result {0 300.0 50.0 1 330.0 50.0 2 359.0 50.0 3 20.0 50.0}

test measure-3.2 {the same delays in fixed windows leave a window empty} -body {
    measure_folder [align_case measure-3.2 300 {300 330 359 380} 0]
} -returnCodes error -result {window 1: no v(out) pulse centred between 2.875e-9 and 3.875e-9}

test measure-3.3 {aligned windows move earlier for a short delay, falling sweep} -body {
    measure_folder [align_case measure-3.3 95 {95 70 40 10}]
} -match near -result {0 95.0 50.0 1 70.0 50.0 2 40.0 50.0 3 10.0 50.0}

test measure-3.4 {no pulse in the align window} -body {
    set folder [align_case measure-3.4 300 {300 330}]
    cases::write [file join $folder schedule.txt] "period 1e-9\nthreshold 0.6\nalign 0.1e-9 0.2e-9\nwindow 0 1.875e-9 2.875e-9\n"
    measure_folder $folder
} -returnCodes error -match glob -result {align: no v(out) pulse centred between 1e-10 and 2e-10}

test measure-2.1 {window with no out pulse} -body {
    set folder [folder measure-2.1]
    cases::sequence $folder {{1 97.3 50} {2 "" 50} {3 99.0 50}}
    measure_folder $folder
} -returnCodes error -match glob -result {window 2: no v(out) pulse centred between 5e-9 and 8e-9}

test measure-2.2 {reference stops} -body {
    set folder [folder measure-2.2]
    cases::sequence $folder {{1 97.3 50} {2 99.0 50}} 3
    measure_folder $folder
} -returnCodes error -match glob -result {no rising edge of v(lo_ip) within a period before the pulse centred at *}

test measure-2.3 {no reference rise before the pulse} -body {
    phase::measure [small {0 0 0 0 0 1 1 0 0} {0 1 1 0 0 0 0 0 0}] $smallSchedule
} -returnCodes error -result {no rising edge of v(lo_ip) before the pulse centred at 1.5}

test measure-2.4 {out high for more than a period} -body {
    phase::measure [small {0 1 1 0 0 1 1 0 0} {0 1 1 1 1 1 0 0 0}] $smallSchedule
} -returnCodes error -result {window 0: v(out) pulse at 3.0 is 5.0 wide, not less than the period}

test measure-2.5 {unknown vector} -body {
    phase::measure [small {0 1 1 0 0 1 1 0 0} {0 0 1 1 0 0 0 0 0}] $smallSchedule -sig v(outb)
} -returnCodes error -result {no vector v(outb) in the waves (have time, v(lo_ip), v(out))}

test measure-2.6 {schedule without windows} -body {
    phase::measure [small {0 1 1 0 0 1 1 0 0} {0 0 1 1 0 0 0 0 0}] {period 4.0 threshold 0.5 windows {}}
} -returnCodes error -result {the schedule has no windows}

# STEPS

test steps-1.1 {unequal steps rising} -body {
    phase::steps {10.0 11.5 14.0}
} -match near -result {{1.5 2.5} 2.5}

test steps-1.2 {unequal steps falling} -body {
    phase::steps {14.0 11.5 10.0}
} -match near -result {{-2.5 -1.5} 2.5}

test steps-1.3 {wrap across 360 rising} -body {
    phase::steps {359.0 1.5 3.0}
} -match near -result {{2.5 1.5} 2.5}

test steps-1.4 {wrap across 360 falling} -body {
    phase::steps {3.0 1.5 359.0}
} -match near -result {{-1.5 -2.5} 2.5}

test steps-1.5 {half a turn folds to +180} -body {
    list [phase::steps {0.0 180.0}] [phase::steps {180.0 0.0}] [phase::wrap180 -540.0]
} -match near -result {{180.0 180.0} {180.0 180.0} 180.0}

test steps-2.1 {one phase has no step} -body {
    phase::steps {10.0}
} -returnCodes error -result {a step needs at least 2 phases, got 1}

# SWEEP SCRIPT

test sweep-1.1 {97.3 then 151.9 degrees} -body {
    set folder [folder sweep-1.1]
    cases::sequence $folder {{7 97.3 50} {8 151.9 40}}
    lassign [run sweep.tcl $folder] status out err
    list $status [figures $out] $err
} -match near -result {0 {phase_deg_7 97.3 duty_pct_7 50.0 phase_deg_8 151.9 duty_pct_8 40.0 step_deg_8 54.6 max_step_deg 54.6 mean_step_deg 54.6} {}}

test sweep-1.2 {151.9 then 97.3 degrees} -body {
    set folder [folder sweep-1.2]
    cases::sequence $folder {{7 151.9 40} {8 97.3 50}}
    lassign [run sweep.tcl $folder] status out err
    list $status [figures $out] $err
} -match near -result {0 {phase_deg_7 151.9 duty_pct_7 40.0 phase_deg_8 97.3 duty_pct_8 50.0 step_deg_8 -54.6 max_step_deg 54.6 mean_step_deg -54.6} {}}

test sweep-1.3 {unequal steps across 360 degrees} -body {
    set folder [folder sweep-1.3]
    cases::sequence $folder {{0 350.4 50} {1 2.9 50} {2 4.1 50}}
    lassign [run sweep.tcl $folder] status out err
    list $status [figures $out]
} -match near -result {0 {phase_deg_0 350.4 duty_pct_0 50.0 phase_deg_1 2.9 duty_pct_1 50.0 step_deg_1 12.5 phase_deg_2 4.1 duty_pct_2 50.0 step_deg_2 1.2 max_step_deg 12.5 mean_step_deg 6.85}}

test sweep-1.4 {unequal steps across 360 degrees, falling} -body {
    set folder [folder sweep-1.4]
    cases::sequence $folder {{0 4.1 50} {1 2.9 50} {2 350.4 50}}
    lassign [run sweep.tcl $folder] status out err
    list $status [figures $out]
} -match near -result {0 {phase_deg_0 4.1 duty_pct_0 50.0 phase_deg_1 2.9 duty_pct_1 50.0 step_deg_1 -1.2 phase_deg_2 350.4 duty_pct_2 50.0 step_deg_2 -12.5 max_step_deg 12.5 mean_step_deg -6.85}}

test sweep-1.5 {table for the model, folder from SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
} -body {
    set folder [folder sweep-1.5]
    cases::sequence $folder {{0 97.3 50} {1 151.9 40}}
    set env(SIGNOFF_DIR) $folder
    lassign [run sweep.tcl --table [file join $folder table.csv]] status out err
    list $status [slurp [file join $folder table.csv]]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -result [list 0 "code,phase_deg,duty_pct\n0,97.3000,50.0000\n1,151.9000,40.0000\n"]

test sweep-1.6 {sweep through 0 degrees with pulses on the window starts} -body {
    set folder [boundary_case sweep-1.6 {358.1 359.95 0.05 1.3}]
    lassign [run sweep.tcl $folder] status out err
    list $status [dict get [figures $out] max_step_deg] [dict get [figures $out] step_deg_2] [dict get [figures $out] phase_deg_2]
} -match near -result {0 1.85 0.1 0.05}

test sweep-1.7 {sweep through 0 degrees falling, pulses on the window starts} -body {
    set folder [boundary_case sweep-1.7 {1.3 0.05 359.95 358.1}]
    lassign [run sweep.tcl $folder] status out err
    list $status [dict get [figures $out] max_step_deg] [dict get [figures $out] step_deg_1] [dict get [figures $out] phase_deg_1]
} -match near -result {0 1.85 -1.25 0.05}

test sweep-2.1 {missing folder} -body {
    run sweep.tcl [file join $scratch nowhere]
} -match glob -result {1 {} {sweep: waves file */nowhere/waves.txt is missing}}

test sweep-2.2 {missing schedule} -body {
    set folder [folder sweep-2.2]
    cases::sequence $folder {{0 97.3 50} {1 151.9 40}}
    file delete [file join $folder schedule.txt]
    run sweep.tcl $folder
} -match glob -result {1 {} {sweep: schedule file */schedule.txt is missing}}

test sweep-2.3 {text line in the waves} -body {
    set folder [folder sweep-2.3]
    cases::sequence $folder {{0 97.3 50} {1 151.9 40}}
    set line [garble $folder "Error: timestep too small; time = 4.2e-09"]
    lassign [run sweep.tcl $folder] status out err
    list $status $out [string match "sweep: *waves.txt line $line: 7 fields where the header has 4" $err]
} -result {1 {} 1}

test sweep-2.4 {short row in the waves} -body {
    set folder [folder sweep-2.4]
    cases::sequence $folder {{0 97.3 50} {1 151.9 40}}
    set line [garble $folder short]
    lassign [run sweep.tcl $folder] status out err
    list $status $out [string match "sweep: *waves.txt line $line: 3 fields where the header has 4" $err]
} -result {1 {} 1}

test sweep-2.5 {code with no edge} -body {
    set folder [folder sweep-2.5]
    cases::sequence $folder {{0 97.3 50} {1 "" 50} {2 99.0 50}}
    run sweep.tcl $folder
} -result {1 {} {sweep: window 1: no v(out) pulse centred between 5e-9 and 8e-9}}

test sweep-2.6 {one window gives no step} -body {
    set folder [folder sweep-2.6]
    cases::sequence $folder {{0 97.3 50}}
    run sweep.tcl $folder
} -result {1 {} {sweep: a step needs at least 2 phases, got 1}}

test sweep-2.7 {repeated code} -body {
    set folder [folder sweep-2.7]
    cases::sequence $folder {{4 97.3 50} {4 99.0 50}}
    run sweep.tcl $folder
} -result {1 {} {sweep: window label 4 appears twice}}

test sweep-2.8 {no folder and no SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    run sweep.tcl
} -cleanup {
    array set env $saved
} -result {1 {} {sweep: no folder given and SIGNOFF_DIR is not set}}

test sweep-2.9 {unknown option} -body {
    run sweep.tcl --tabel x.csv
} -result {1 {} {sweep: unknown option --tabel}}

test sweep-2.10 {table flag without a file} -body {
    run sweep.tcl --table
} -result {1 {} {sweep: --table needs a value}}

# DUTY SCRIPT

test duty-1.1 {each window printed} -body {
    set folder [folder duty-1.1]
    cases::sequence $folder {{0 97.3 50} {43 151.9 40}}
    lassign [run duty.tcl $folder] status out err
    list $status [figures $out] $err
} -match near -result {0 {duty_pct 50.0 phase_deg_0 97.3 duty_pct 40.0 phase_deg_43 151.9} {}}

test duty-1.2 {ngspice pulse sources} -body {
    set folder [folder duty-1.2]
    ngspice_case $folder
    lassign [run duty.tcl $folder] status out err
    list $status [figures $out] $err
} -match near -result {0 {duty_pct 40.0 phase_deg_0 97.3 duty_pct 40.0 phase_deg_1 97.3} {}}

test duty-2.1 {non-numeric field} -body {
    set folder [folder duty-2.1]
    cases::sequence $folder {{0 97.3 50}}
    set line [garble $folder " 4.2e-09 1.2 0.6.0 1.2"]
    lassign [run duty.tcl $folder] status out err
    list $status $out [string match "duty: *waves.txt line $line field 3: '0.6.0' is not a number" $err]
} -result {1 {} 1}

# ROTATE SCRIPT

set rotation {{0 200.0 50} {1 246.2 50} {2 289.5 50} {3 337.5 50} {4 16.9 50} {5 65.4 50} {6 109.0 50} {7 155.7 50}}

test rotate-1.1 {eight offsets, worst at n = 4} -body {
    set folder [folder rotate-1.1]
    cases::sequence $folder $rotation
    lassign [run rotate.tcl $folder] status out err
    list $status [figures $out] $err
} -match near -result {0 {phase_error_deg 3.1 rotate_phase_deg_0 0.0 rotate_phase_deg_1 46.2 rotate_phase_deg_2 89.5 rotate_phase_deg_3 137.5 rotate_phase_deg_4 176.9 rotate_phase_deg_5 225.4 rotate_phase_deg_6 269.0 rotate_phase_deg_7 315.7} {}}

test rotate-1.2 {same offsets in reverse order} -body {
    set folder [folder rotate-1.2]
    cases::sequence $folder [lreverse $rotation]
    lassign [run rotate.tcl $folder] status out err
    list $status [lrange [figures $out] 0 1]
} -match near -result {0 {phase_error_deg 3.1}}

test rotate-1.3 {reference is the first window labelled 0} -body {
    set folder [folder rotate-1.3]
    cases::sequence $folder {{3 235.5 50} {0 100.0 50} {1 144.8 50} {0 102.0 50}}
    lassign [run rotate.tcl $folder] status out err
    list $status [lrange [figures $out] 0 1]
} -match near -result {0 {phase_error_deg 2.0}}

test rotate-2.1 {no window labelled 0} -body {
    set folder [folder rotate-2.1]
    cases::sequence $folder {{1 100.0 50} {2 145.0 50}}
    run rotate.tcl $folder
} -result {1 {} {rotate: no window labelled 0 to serve as the reference}}

test rotate-2.2 {label out of range} -body {
    set folder [folder rotate-2.2]
    cases::sequence $folder {{0 100.0 50} {8 100.0 50}}
    run rotate.tcl $folder
} -result {1 {} {rotate: window label 8 is outside 0 to 7}}

# STARTUP SCRIPT

test startup-1.1 {last unsettled pulse at 101.5 degrees} -body {
    set folder [folder startup-1.1]
    cases::startup $folder [concat [lrepeat 14 130.0] {104.0 102.0 101.5 100.8 100.3} [lrepeat 11 100.0]]
    lassign [run startup.tcl $folder] status out err
    list $status [figures $out] $err
} -match near -result {0 {settle_ns 5.281944} {}}

test startup-1.2 {settled phase across 0 degrees} -body {
    set folder [folder startup-1.2]
    cases::startup $folder [concat [lrepeat 14 20.0] {3.0 1.4} [lrepeat 10 0.0] {-0.3 0.2 -0.1 0.1}]
    lassign [run startup.tcl $folder] status out err
    list $status [figures $out] $err
} -match near -result {0 {settle_ns 4.003889} {}}

test startup-1.3 {settled before vdd reaches 90 percent} -body {
    set folder [folder startup-1.3]
    cases::startup $folder [concat [lrepeat 11 130.0] [lrepeat 19 100.0]]
    lassign [run startup.tcl $folder] status out err
    list $status [figures $out] $err
} -match near -result {0 {settle_ns 0.0} {}}

test startup-1.4 {settled phase is the mean of the last four} -body {
    set folder [folder startup-1.4]
    cases::startup $folder [concat [lrepeat 14 130.0] 101.3 [lrepeat 14 100.0] 100.9]
    lassign [run startup.tcl $folder] status out err
    list $status [figures $out] $err
} -match near -result {0 {settle_ns 3.281389} {}}

test startup-2.1 {last four pulses spread by 1.5 degrees} -body {
    set folder [folder startup-2.1]
    cases::startup $folder [concat [lrepeat 14 130.0] [lrepeat 12 100.0] {100.0 101.5 100.0 100.0}]
    run startup.tcl $folder
} -result {1 {} {startup: last 4 out pulses spread by 1.500 degrees, not settled}}

test startup-2.2 {seven pulses after vdd reaches 90 percent} -body {
    set folder [folder startup-2.2]
    cases::startup $folder [lrepeat 18 100.0]
    run startup.tcl $folder
} -result {1 {} {startup: 7 out pulses after the supply reaches 90%, at least 8 are needed}}

test startup-2.3 {vdd ramp ends after the record} -body {
    set folder [folder startup-2.3]
    cases::startup $folder [lrepeat 30 100.0] 25e-9
    run startup.tcl $folder
} -result {1 {} {startup: v(vdd) never reaches 90% of 1.2}}

test startup-2.4 {schedule without a supply line} -body {
    set folder [folder startup-2.4]
    cases::startup $folder [lrepeat 30 100.0]
    cases::write [file join $folder schedule.txt] "period 1e-9\nthreshold 0.6\n"
    run startup.tcl $folder
} -result {1 {} {startup: the schedule has no 'supply' line}}

file delete -force $scratch
cleanupTests
