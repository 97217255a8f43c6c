namespace eval cases {
    variable period 1e-9
    variable edge 40e-12
    variable high 1.2
    variable step 7e-12   ;# off the edge grid, so crossings fall between samples
}

# PULSE TRAINS

# One pulse per LO cycle, centred PHASE degrees after the cycle start. A
# negative phase centres the pulse just before the cycle start.
proc cases::train {phase duty first last} {
    variable period
    set pulses {}
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        lappend pulses [list [expr {($cycle + $phase / 360.0) * $period}] [expr {$duty / 100.0 * $period}]]
    }
    return $pulses
}

# Trapezoid pulses with linear edges, crossing high/2 at centre -/+ width/2.
# The pulses must be sorted by centre and not overlap.
proc cases::level {pulses time} {
    variable edge
    variable high
    foreach pulse $pulses {
        lassign $pulse centre width
        if {$centre - ($width + $edge) / 2.0 > $time} {
            break
        }
        set distance [expr {abs($time - $centre) - $width / 2.0}]
        if {$distance < $edge / 2.0} {
            return [expr {$high * min(1.0, 0.5 - $distance / $edge)}]
        }
    }
    return 0.0
}

proc cases::ramp {start rise final time} {
    return [expr {$final * max(0.0, min(1.0, ($time - $start) / $rise))}]
}

# FILES

proc cases::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SIGNALS holds pairs of a vector name and a command prefix that takes the time.
proc cases::write_waves {path stop signals} {
    variable step
    set text [format " %-15s" time]
    foreach {name command} $signals {
        append text [format " %-15s" $name]
    }
    append text \n
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        append text [format " %-15.8e" $time]
        foreach {name command} $signals {
            append text [format " %-15.8e" [{*}$command $time]]
        }
        append text \n
    }
    write $path $text
}

# Each segment {label phase duty} holds its phase for cycles 4i+1 to 4i+3
# and is measured over them. Cycle 4i stays empty so that pulses of two
# segments never overlap. An empty phase leaves the segment without pulses.
proc cases::sequence {folder segments {refCycles ""}} {
    variable period
    set cycles [expr {4 * [llength $segments] + 1}]
    if {$refCycles eq ""} {
        set refCycles $cycles
    }
    set out {}
    set windows ""
    set index 0
    foreach segment $segments {
        lassign $segment label phase duty
        set first [expr {4 * $index + 1}]
        if {$phase ne ""} {
            lappend out {*}[train $phase $duty $first [expr {$first + 2}]]
        }
        append windows [format "window %d %.6e %.6e\n" $label \
            [expr {$first * $period}] [expr {($first + 3) * $period}]]
        incr index
    }
    write_waves [file join $folder waves.txt] [expr {$cycles * $period}] [list \
        v(lo_ip) [list cases::level [train 90 50 0 $refCycles]] \
        v(out) [list cases::level $out] \
        v(vdd) {apply {time {return 1.2}}}]
    write [file join $folder schedule.txt] "period $period\nthreshold 0.6\n$windows"
}

# One out pulse per cycle at the phases given in cycle order, 50 percent
# duty, with vdd ramping from 0 at START to 1.2 V over 10 ns.
proc cases::startup {folder phases {start 2e-9}} {
    variable period
    set out {}
    set cycle 0
    foreach phase $phases {
        lappend out {*}[train $phase 50 $cycle $cycle]
        incr cycle
    }
    write_waves [file join $folder waves.txt] [expr {$cycle * $period}] [list \
        v(lo_ip) [list cases::level [train 90 50 0 $cycle]] \
        v(out) [list cases::level $out] \
        v(vdd) [list cases::ramp $start 10e-9 1.2]]
    write [file join $folder schedule.txt] "period $period\nthreshold 0.6\nsupply v(vdd) 1.2\n"
}
