package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases model_cases.tcl]

# HELPERS

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case_file {name currents law} {
    return [modelcases::write [file join $::scratch $name.params] $currents $law]
}

# Runs the model on a parameter file and returns the exit status with either
# the figures or the error text.
proc model {params args} {
    set folder [file join $::scratch [file rootname [file tail $params]]]
    file mkdir $folder
    set status [catch {exec [info nameofexecutable] [file join $::root model run.tcl] \
        --params $params --folder $folder --phases {*}$args 2>@1} output]
    if {$status} {
        return [list 1 $output]
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\S+) = (-?[0-9.]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list 0 $figures]
}

proc figure {result name} {
    lassign $result status figures
    if {$status || ![dict exists $figures $name]} {
        return "missing $name: $figures"
    }
    return [dict get $figures $name]
}

proc within {tolerance expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

# HD3 REDUCTION OF IDEAL HALVES
# 20 log10(cos(phi/2) / cos(3 phi/2)), Design of Spectral Filtering Wireless
# Transmitters, Section 2.4, Eq. 2.18.

test model-1.1 {second half at 60 degrees cancels HD3} -body {
    set result [model [case_file at60 [modelcases::uniform] [modelcases::landing 60.0 2.092]]]
    list [figure $result best_code] [expr {[figure $result hd3_reduction_db] >= 60.0}]
} -result {43 1}

test model-1.2 {second half at 59 degrees gives 30.44 dB} -body {
    set result [model [case_file at59 [modelcases::uniform] [modelcases::landing 59.0 2.092]]]
    list [figure $result best_code] [within 0.02 30.4356 [figure $result hd3_reduction_db]]
} -result {43 1}

test model-1.3 {second half at 61 degrees gives 30.35 dB} -body {
    set result [model [case_file at61 [modelcases::uniform] [modelcases::landing 61.0 2.092]]]
    list [figure $result best_code] [within 0.02 30.3480 [figure $result hd3_reduction_db]]
} -result {43 1}

# Table 2.1 of the same text: a step of 2.092 degrees guarantees 30 dB.
test model-1.4 {step of 2.092 degrees, half a step from 60 degrees} -body {
    set result [model [case_file table [modelcases::uniform] [modelcases::landing [expr {60.0 - 2.092 / 2}] 2.092]]]
    list [figure $result best_code] [within 0.05 30.0 [figure $result hd3_reduction_db]] \
        [within 1e-3 [expr {60.0 - 2.092 / 2}] [figure $result best_offset_deg]]
} -result {43 1 1}

# Code 0 centred at 90 degrees with 50 % duty rises exactly at the start of
# the period, where the meter must still count the edge.
test model-1.5 {an edge at the start of the period} -body {
    set law {}
    for {set code 0} {$code < 64} {incr code} {
        lappend law $code [expr {90.0 + $code * 90.0 / 64}] 50.0
    }
    set result [model [case_file edge [modelcases::uniform] $law]]
    set radians [expr {acos(-1) / 180.0 * 43 * 90.0 / 64}]
    set expected [expr {-20.0 * log10(abs(cos(1.5 * $radians)) / cos(0.5 * $radians))}]
    list [figure $result best_code] [within 0.01 $expected [figure $result hd3_reduction_db]]
} -result {43 1}

# UNIT CURRENTS
# The sample's units bend the law through W(k), and the measured codes are
# taken against the same W.

proc doubled {unit} {
    set currents [modelcases::uniform]
    lset currents $unit [expr {2 * $modelcases::unit}]
    return $currents
}

test model-2.1 {unit 20 at twice its current doubles the step at code 21} -body {
    set result [model [case_file double20 [doubled 20] [modelcases::ends]]]
    set nominal [expr {90.0 / 65}]
    set step21 [expr {[figure $result model_phase_deg_21] - [figure $result model_phase_deg_20]}]
    set step20 [expr {[figure $result model_phase_deg_20] - [figure $result model_phase_deg_19]}]
    list [figure $result max_step_code] [within 1e-3 $nominal [expr {$step21 - $step20}]] \
        [within 1e-3 [expr {2 * $nominal}] [figure $result max_step_deg]]
} -result {21 1 1}

test model-2.2 {unit 50 at twice its current, the largest step found late in the quadrant} -body {
    set result [model [case_file double50 [doubled 50] [modelcases::ends]]]
    list [figure $result max_step_code] [within 1e-3 [expr {180.0 / 65}] [figure $result max_step_deg]]
} -result {51 1}

test model-2.3 {uniform units step by 90/64 degrees} -body {
    set result [model [case_file uniform [modelcases::uniform] [modelcases::ends]]]
    within 1e-3 1.40625 [figure $result max_step_deg]
} -result 1

test model-2.4 {a measured residual bends the law linearly between measured codes} -body {
    set law [list 0 20.0 50.0 32 [expr {20.0 + 45.0 + 2.0}] 50.0 63 [expr {20.0 + 90.0 * 63 / 64}] 50.0]
    set result [model [case_file bent [modelcases::uniform] $law]]
    set zero [figure $result model_phase_deg_0]
    list [within 1e-3 [expr {90.0 * 16 / 64 + 1.0}] [expr {[figure $result model_phase_deg_16] - $zero}]] \
        [within 1e-3 [expr {90.0 / 64 + 2.0 / 32}] [figure $result max_step_deg]]
} -result {1 1}

# Code 32 measured on a straight line, the bend of unit 20 lies in the
# measured phase as well and must not be counted twice.
test model-2.5 {the law passes through every measured code whatever the units} -body {
    set law [list 0 20.0 50.0 32 [expr {20.0 + 45.0}] 50.0 63 [expr {20.0 + 90.0 * 63 / 64}] 50.0]
    set result [model [case_file through [doubled 20] $law]]
    set zero [figure $result model_phase_deg_0]
    list [within 1e-3 45.0 [expr {[figure $result model_phase_deg_32] - $zero}]] \
        [within 1e-3 [expr {90.0 * 63 / 64}] [expr {[figure $result model_phase_deg_63] - $zero}]]
} -result {1 1}

# BAD INPUT

test model-3.1 {missing parameter file} -body {
    lassign [model [file join $scratch none.params]] status text
    list $status [string match "*parameter file*none.params is missing*" $text]
} -result {1 1}

test model-3.2 {garbled current} -body {
    set path [case_file garbled [modelcases::uniform] [modelcases::ends]]
    set channel [open $path a]
    puts $channel "unit 3 three"
    close $channel
    lassign [model $path] status text
    list $status [string match "*line 68*'unit' takes a code and a current*" $text]
} -result {1 1}

test model-3.3 {unknown code} -body {
    lassign [model [case_file unknown [modelcases::uniform] \
        [concat [modelcases::ends] {70 100.0 50.0}]]] status text
    list $status [string match "*unknown code 70*" $text]
} -result {1 1}

test model-3.4 {a unit without a current} -body {
    lassign [model [case_file short [lrange [modelcases::uniform] 0 62] [modelcases::ends]]] status text
    list $status [string match "*no current for unit 63*" $text]
} -result {1 1}

test model-3.5 {code 63 not measured} -body {
    lassign [model [case_file open [modelcases::uniform] {0 20.0 50.0}]] status text
    list $status [string match "*codes 0 and 63 must both be measured*" $text]
} -result {1 1}

test model-3.6 {unknown key} -body {
    set path [case_file key [modelcases::uniform] [modelcases::ends]]
    set channel [open $path a]
    puts $channel "offset 3 1.0"
    close $channel
    lassign [model $path] status text
    list $status [string match "*unknown key 'offset'*" $text]
} -result {1 1}

test model-3.7 {Icarus not found} -body {
    set path [case_file noicarus [modelcases::uniform] [modelcases::ends]]
    set saved $env(PATH)
    set env(PATH) /nonexistent
    set result [model $path]
    set env(PATH) $saved
    lassign $result status text
    list $status [string match "*iverilog failed*" $text]
} -result {1 1}

test model-3.8 {empty parameter file} -body {
    set path [file join $scratch empty.params]
    close [open $path w]
    lassign [model $path] status text
    list $status [string match "*is empty*" $text]
} -result {1 1}

# RUNNER

source [file join $root model run.tcl]

# The largest model error is found whichever code carries it and whatever its sign.
proc law_pair {code offset} {
    set model {}
    set sweep [dict create]
    for {set k 0} {$k < 64} {incr k} {
        lappend model $k [expr {10.0 + 1.4 * $k}] 50.0
        dict set sweep $k [expr {200.0 + 1.4 * $k + ($k == $code ? $offset : 0.0)}]
    }
    return [list $model $sweep]
}

test model-4.3 {model error of 0.5 degree at code 20, sweep high} -body {
    lassign [model::error_against {*}[law_pair 20 0.5]] largest worst
    list [format %.4f $largest] $worst
} -result {0.5000 20}

test model-4.4 {model error of 0.3 degree at code 50, sweep low} -body {
    lassign [model::error_against {*}[law_pair 50 -0.3]] largest worst
    list [format %.4f $largest] $worst
} -result {0.3000 50}

test model-4.5 {a sweep without code 17 is an error} -body {
    lassign [law_pair 20 0.5] model sweep
    dict unset sweep 17
    list [catch {model::error_against $model $sweep} message] $message
} -result {1 {the sweep printed no phase for code 17}}

test model-4.9 {measured phases across 360 degrees are unwrapped in code order} -body {
    set result {}
    foreach {code phase duty} [model::unwrap {0 357.5 49.0 12 16.4 48.0 34 49.9 47.0}] {
        lappend result $code [format %.1f $phase]
    }
    set result
} -result {0 357.5 12 376.4 34 409.9}

test model-4.10 {phases that fall back across 0 degrees are unwrapped too} -body {
    set result {}
    foreach {code phase duty} [model::unwrap {0 10.0 50.0 12 350.0 50.0}] {
        lappend result $code [format %.1f $phase]
    }
    set result
} -result {0 10.0 12 -10.0}

# A stand-in for ngspice that exits cleanly but prints LOG, so the runner
# must judge the log alone.
proc fake_ngspice {log} {
    set folder [file join $::scratch fakebin]
    file mkdir $folder
    set script [file join $folder ngspice]
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    foreach line [split $log \n] {
        puts $channel "echo '$line'"
    }
    close $channel
    file attributes $script -permissions 0755
    return $folder
}

proc run_fake {log} {
    set saved $::env(PATH)
    set ::env(PATH) [fake_ngspice $log]:$saved
    set status [catch {model::ngspice $::scratch [file join $::scratch fake.sp]} message]
    set ::env(PATH) $saved
    return [list $status $message]
}

test model-4.6 {a failed source stepping fails the run} -body {
    lassign [run_fake "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started"] status message
    list $status [string match "*source stepping failed*" $message]
} -result {1 1}

test model-4.7 {a transient operating point alone fails the run} -body {
    lassign [run_fake "Note: Transient op started\nNote: Transient op finished successfully"] status message
    list $status [string match "*Transient op started*" $message]
} -result {1 1}

test model-4.8 {source stepping that completes passes} -body {
    run_fake "Note: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 6855"
} -result {0 {Note: Starting source stepping
Note: Source stepping completed
No. of Data Rows : 6855
}}

file delete -force $scratch
cleanupTests
